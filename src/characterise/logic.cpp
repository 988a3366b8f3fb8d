#include "characterise/logic.h"

#include <cctype>
#include <functional>
#include <set>
#include <stdexcept>

namespace amber::characterise {

Function Function::parse(const std::string& text) {
    Function function;
    function.text_ = text;
    std::size_t at = 0;
    auto fail = [&](const std::string& what) -> void {
        throw std::runtime_error("function \"" + text + "\": " + what + " at column " + std::to_string(at + 1));
    };
    auto skip = [&] {
        while (at < text.size() && text[at] == ' ') ++at;
    };
    auto add = [&](Node node) {
        function.nodes_.push_back(node);
        return static_cast<int>(function.nodes_.size()) - 1;
    };

    // Precedence: | and + lowest, then ^, then & * and juxtaposition, then ! and postfix '
    std::function<int()> parse_or;
    std::function<int()> parse_primary = [&]() -> int {
        skip();
        if (at >= text.size()) fail("expression ends early");
        int node = -1;
        const char c = text[at];
        if (c == '!') {
            ++at;
            node = add({'!', "", false, parse_primary(), -1});
        } else if (c == '(') {
            ++at;
            node = parse_or();
            skip();
            if (at >= text.size() || text[at] != ')') fail("missing )");
            ++at;
        } else if (c == '0' || c == '1') {
            ++at;
            node = add({'c', "", c == '1', -1, -1});
        } else if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
            const auto start = at;
            while (at < text.size() && (std::isalnum(static_cast<unsigned char>(text[at])) || text[at] == '_')) ++at;
            node = add({'p', text.substr(start, at - start), false, -1, -1});
        } else {
            fail(std::string("unexpected '") + c + "'");
        }
        skip();
        while (at < text.size() && text[at] == '\'') {
            ++at;
            node = add({'!', "", false, node, -1});
            skip();
        }
        return node;
    };
    auto parse_and = [&]() -> int {
        int node = parse_primary();
        for (;;) {
            skip();
            if (at >= text.size()) return node;
            const char c = text[at];
            if (c == '&' || c == '*') {
                ++at;
                node = add({'&', "", false, node, parse_primary()});
            } else if (c == '!' || c == '(' || std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
                node = add({'&', "", false, node, parse_primary()});
            } else {
                return node;
            }
        }
    };
    auto parse_xor = [&]() -> int {
        int node = parse_and();
        while (skip(), at < text.size() && text[at] == '^') {
            ++at;
            node = add({'^', "", false, node, parse_and()});
        }
        return node;
    };
    parse_or = [&]() -> int {
        int node = parse_xor();
        while (skip(), at < text.size() && (text[at] == '|' || text[at] == '+')) {
            ++at;
            node = add({'|', "", false, node, parse_xor()});
        }
        return node;
    };
    function.root_ = parse_or();
    skip();
    if (at != text.size()) fail("trailing text");
    return function;
}

bool Function::evaluate(int index, const Levels& levels) const {
    const Node& node = nodes_[static_cast<std::size_t>(index)];
    switch (node.kind) {
    case 'c':
        return node.value;
    case 'p': {
        const auto found = levels.find(node.pin);
        if (found == levels.end()) throw std::runtime_error("function \"" + text_ + "\": no level for " + node.pin);
        return found->second;
    }
    case '!':
        return !evaluate(node.left, levels);
    case '&':
        return evaluate(node.left, levels) && evaluate(node.right, levels);
    case '|':
        return evaluate(node.left, levels) || evaluate(node.right, levels);
    default:
        return evaluate(node.left, levels) != evaluate(node.right, levels);
    }
}

bool Function::operator()(const Levels& levels) const { return evaluate(root_, levels); }

std::vector<std::string> Function::pins() const {
    std::vector<std::string> names;
    std::set<std::string> seen;
    for (const auto& node : nodes_)
        if (node.kind == 'p' && seen.insert(node.pin).second) names.push_back(node.pin);
    return names;
}

std::string when_of(const std::vector<std::string>& pins, const Levels& levels) {
    std::string text;
    for (const auto& pin : pins) {
        const auto found = levels.find(pin);
        if (found == levels.end()) throw std::runtime_error("no level for " + pin);
        text += (text.empty() ? "" : "&") + std::string(found->second ? "" : "!") + pin;
    }
    return text;
}

}  // namespace amber::characterise
