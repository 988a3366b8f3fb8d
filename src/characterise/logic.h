#pragma once

#include <map>
#include <string>
#include <vector>

namespace amber::characterise {

using Levels = std::map<std::string, bool>;

// A Liberty function: pins, 0, 1, !, ', &, *, space, |, +, ^ and parentheses
class Function {
public:
    static Function parse(const std::string& text);
    bool operator()(const Levels& levels) const;
    const std::string& text() const { return text_; }
    std::vector<std::string> pins() const;

private:
    struct Node {
        char kind = 0;  // p pin, c constant, ! & | ^
        std::string pin;
        bool value = false;
        int left = -1, right = -1;
    };
    bool evaluate(int node, const Levels& levels) const;

    std::string text_;
    std::vector<Node> nodes_;
    int root_ = -1;
};

// "A&!B" for a state of the named pins, in the order given
std::string when_of(const std::vector<std::string>& pins, const Levels& levels);

}  // namespace amber::characterise
