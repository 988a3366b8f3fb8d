#include "spice/netlist.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace amber::spice {

namespace fs = std::filesystem;

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

bool is_text(unsigned char c) { return c == '\t' || c == '\r' || (c >= 0x20 && c < 0x7f); }

std::string where(const std::string& source, int line) { return source + ":" + std::to_string(line) + ": "; }

void check_text(const std::string& line, const std::string& source, int number) {
    const auto bad = std::find_if(line.begin(), line.end(), [](unsigned char c) { return !is_text(c); });
    if (bad == line.end()) return;
    char byte[8];
    std::snprintf(byte, sizeof byte, "0x%02x", static_cast<unsigned char>(*bad));
    throw NetlistError(where(source, number) + "byte " + byte + " at column " +
                       std::to_string(bad - line.begin() + 1) + " is not text");
}

struct Statement {
    int line = 0;
    std::vector<std::string> words;
};

// Joins '+' lines to the statement before them, and drops comments and blank lines
std::vector<Statement> statements(const std::string& text, const std::string& source) {
    std::vector<Statement> found;
    std::istringstream lines(text);
    int number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++number;
        check_text(line, source, number);
        if (const auto comment = line.find_first_of(";$"); comment != std::string::npos) line.erase(comment);
        std::istringstream stream(line);
        std::vector<std::string> words;
        for (std::string word; stream >> word;) words.push_back(word);
        if (words.empty() || words[0][0] == '*') continue;
        if (words[0][0] == '+') {
            if (found.empty()) throw NetlistError(where(source, number) + "a '+' line with nothing before it");
            words[0].erase(0, 1);
            for (auto& word : words)
                if (!word.empty()) found.back().words.push_back(word);
        } else {
            found.push_back({number, std::move(words)});
        }
    }
    return found;
}

}  // namespace

std::vector<Subcircuit> parse_subcircuits(const std::string& text, const std::string& source) {
    std::vector<Subcircuit> found;
    const Subcircuit* open = nullptr;
    for (const auto& statement : statements(text, source)) {
        const auto& words = statement.words;
        const std::string head = lower(words[0]);
        const std::string at = where(source, statement.line);
        if (head == ".subckt") {
            if (open)
                throw NetlistError(at + ".subckt inside " + open->name + " from line " + std::to_string(open->line));
            if (words.size() < 2) throw NetlistError(at + ".subckt without a name");
            for (const auto& earlier : found)
                if (earlier.name == words[1])
                    throw NetlistError(at + ".subckt " + words[1] + " is given twice, first on line " +
                                       std::to_string(earlier.line));
            Subcircuit subcircuit{words[1], {}, statement.line};
            for (std::size_t i = 2; i < words.size(); ++i) {
                if (lower(words[i]) == "params:" || words[i].find('=') != std::string::npos) break;
                if (std::count(subcircuit.ports.begin(), subcircuit.ports.end(), words[i]))
                    throw NetlistError(at + ".subckt " + subcircuit.name + " has the port " + words[i] + " twice");
                subcircuit.ports.push_back(words[i]);
            }
            found.push_back(std::move(subcircuit));
            open = &found.back();
        } else if (head == ".ends") {
            if (!open) throw NetlistError(at + ".ends without a .subckt");
            if (words.size() > 1 && words[1] != open->name)
                throw NetlistError(at + ".ends " + words[1] + " does not close .subckt " + open->name + " from line " +
                                   std::to_string(open->line));
            open = nullptr;
        }
    }
    if (open) throw NetlistError(where(source, open->line) + ".subckt " + open->name + " has no .ends");
    return found;
}

std::vector<Subcircuit> read_subcircuits(const fs::path& path) {
    std::error_code error;
    if (!fs::exists(path, error)) throw NetlistError("netlist " + path.string() + " does not exist");
    if (!fs::is_regular_file(path, error)) throw NetlistError("netlist " + path.string() + " is not a regular file");
    std::ifstream stream(path, std::ios::binary);
    std::ostringstream text;
    text << stream.rdbuf();
    if (!stream) throw NetlistError("netlist " + path.string() + " cannot be read");
    return parse_subcircuits(text.str(), path.string());
}

Subcircuit read_subcircuit(const fs::path& path, const std::string& name) {
    for (auto& subcircuit : read_subcircuits(path))
        if (subcircuit.name == name) return subcircuit;
    throw NetlistError("netlist " + path.string() + " has no subcircuit " + name);
}

}  // namespace amber::spice
