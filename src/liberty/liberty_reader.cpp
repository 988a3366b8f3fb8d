#include "liberty/liberty_reader.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace amber::liberty {

std::string Position::text() const { return source + ":" + std::to_string(line) + ":" + std::to_string(column); }

std::string Group::name() const { return names.empty() ? std::string() : names.front().text; }

const Attribute* Group::attribute(const std::string& attribute_name) const {
    for (const auto& attribute : attributes)
        if (attribute.name == attribute_name) return &attribute;
    return nullptr;
}

std::vector<const Group*> Group::children(const std::string& child_type) const {
    std::vector<const Group*> found;
    for (const auto& group : groups)
        if (group.type == child_type) found.push_back(&group);
    return found;
}

const Group* Group::child(const std::string& child_type, const std::string& child_name) const {
    for (const auto& group : groups)
        if (group.type == child_type)
            for (const auto& name : group.names)
                if (name.text == child_name) return &group;
    return nullptr;
}

namespace {

[[noreturn]] void fail(const Position& at, const std::string& message) {
    throw LibertyError(at.text() + ": " + message);
}

enum class Kind { Word, String, Open, Close, BraceOpen, BraceClose, Colon, Semicolon, Comma, End };

// In the order of their kinds
const std::string kPunctuation = "(){}:;,";

struct Token {
    Kind kind = Kind::End;
    std::string text;
    Position at;
};

std::string describe(const Token& token) {
    switch (token.kind) {
        case Kind::Word: return "'" + token.text + "'";
        case Kind::String: return "the string \"" + token.text + "\"";
        case Kind::End: return "the end of the file";
        default: return "'" + token.text + "'";
    }
}

class Lexer {
public:
    Lexer(const std::string& text, const std::string& source) : text_(text), here_{source, 1, 1} {}

    Token next() {
        skip_space();
        Token token;
        token.at = here_;
        if (at_end()) return token;
        const char c = peek();
        if (c == '"') {
            token.kind = Kind::String;
            token.text = string_body();
            return token;
        }
        if (const auto found = kPunctuation.find(c); found != std::string::npos) {
            static const Kind kKinds[] = {Kind::Open,  Kind::Close,     Kind::BraceOpen, Kind::BraceClose,
                                          Kind::Colon, Kind::Semicolon, Kind::Comma};
            token.kind = kKinds[found];
            token.text = std::string(1, c);
            advance();
            return token;
        }
        token.kind = Kind::Word;
        while (!at_end() && is_word_character()) token.text += advance();
        return token;
    }

private:
    const std::string& text_;
    std::size_t offset_ = 0;
    Position here_;

    bool at_end() const { return offset_ >= text_.size(); }
    char peek(std::size_t ahead = 0) const { return offset_ + ahead < text_.size() ? text_[offset_ + ahead] : '\0'; }

    char advance() {
        const char c = text_[offset_++];
        if (c == '\n') {
            ++here_.line;
            here_.column = 1;
        } else {
            ++here_.column;
        }
        return c;
    }

    static bool is_space(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v'; }

    bool is_word_character() const {
        const char c = peek();
        if (is_space(c) || c == '"' || c == '\\') return false;
        if (kPunctuation.find(c) != std::string::npos) return false;
        return !(c == '/' && (peek(1) == '*' || peek(1) == '/'));
    }

    // A backslash, optional blanks and a line end join two lines; returns whether one was skipped
    bool skip_continuation() {
        if (peek() != '\\') return false;
        std::size_t ahead = 1;
        while (peek(ahead) == ' ' || peek(ahead) == '\t') ++ahead;
        if (peek(ahead) == '\r') ++ahead;
        if (peek(ahead) != '\n') return false;
        for (std::size_t i = 0; i <= ahead; ++i) advance();
        return true;
    }

    void skip_space() {
        for (;;) {
            if (at_end()) return;
            const char c = peek();
            if (is_space(c)) {
                advance();
            } else if (c == '\\') {
                if (!skip_continuation()) fail(here_, "a backslash that does not end its line");
            } else if (c == '/' && peek(1) == '*') {
                const Position start = here_;
                advance();
                advance();
                while (!(peek() == '*' && peek(1) == '/')) {
                    if (at_end()) fail(start, "unterminated comment");
                    advance();
                }
                advance();
                advance();
            } else if (c == '/' && peek(1) == '/') {
                while (!at_end() && peek() != '\n') advance();
            } else {
                return;
            }
        }
    }

    // A string must close on its own line unless a backslash continues it
    std::string string_body() {
        const Position start = here_;
        advance();
        std::string body;
        for (;;) {
            if (at_end() || peek() == '\n' || (peek() == '\r' && peek(1) == '\n'))
                fail(start, "unterminated string");
            const char c = peek();
            if (c == '"') {
                advance();
                return body;
            }
            if (c == '\\') {
                if (skip_continuation()) continue;
                body += advance();
                if (at_end() || peek() == '\n') fail(start, "unterminated string");
            }
            body += advance();
        }
    }
};

class Parser {
public:
    Parser(const std::string& text, const std::string& source) : lexer_(text, source) { take(); }

    Group top() {
        if (token_.kind == Kind::End) fail(token_.at, "the file holds no Liberty group");
        const Token name = expect(Kind::Word, "a group name");
        if (token_.kind != Kind::Open) fail(token_.at, "expected '(' after " + name.text + ", found " + describe(token_));
        Group group = group_after_name(name);
        if (token_.kind == Kind::BraceClose) fail(token_.at, "'}' closes no group");
        if (token_.kind != Kind::End) fail(token_.at, "text after the " + group.type + " group: " + describe(token_));
        return group;
    }

private:
    Lexer lexer_;
    Token token_;

    void take() { token_ = lexer_.next(); }

    Token expect(Kind kind, const std::string& what) {
        if (token_.kind != kind) fail(token_.at, "expected " + what + ", found " + describe(token_));
        Token taken = token_;
        take();
        return taken;
    }

    Value value_of(const Token& token) const { return {token.text, token.kind == Kind::String, token.at}; }

    // The values between '(' and ')', separated by commas
    std::vector<Value> list(const std::string& owner) {
        expect(Kind::Open, "'('");
        std::vector<Value> values;
        if (token_.kind == Kind::Close) {
            take();
            return values;
        }
        for (;;) {
            if (token_.kind != Kind::Word && token_.kind != Kind::String)
                fail(token_.at, "expected a value in the parentheses of " + owner + ", found " + describe(token_));
            values.push_back(value_of(token_));
            take();
            if (token_.kind == Kind::Close) {
                take();
                return values;
            }
            if (token_.kind != Kind::Comma)
                fail(token_.at, "expected ',' or ')' in the parentheses of " + owner + ", found " + describe(token_));
            take();
        }
    }

    Group group_after_name(const Token& name) { return group_with_names(name, list(name.text)); }

    Group group_with_names(const Token& name, std::vector<Value> names) {
        Group group;
        group.type = name.text;
        group.at = name.at;
        group.names = std::move(names);
        expect(Kind::BraceOpen, "'{' to open the " + name.text + " group");
        body(group);
        return group;
    }

    std::string title(const Group& group) const {
        return group.type + " (" + group.name() + ") from line " + std::to_string(group.at.line);
    }

    void body(Group& group) {
        for (;;) {
            if (token_.kind == Kind::BraceClose) {
                take();
                return;
            }
            if (token_.kind == Kind::End) fail(token_.at, "the file ends inside " + title(group) + ": a '}' is missing");
            statement(group);
        }
    }

    void statement(Group& group) {
        const Token name = expect(Kind::Word, "an attribute or group name in " + title(group));
        if (token_.kind == Kind::Colon) {
            take();
            if (token_.kind != Kind::Word && token_.kind != Kind::String)
                fail(token_.at, "expected a value after '" + name.text + " :', found " + describe(token_));
            Attribute attribute{name.text, {value_of(token_)}, false, name.at};
            take();
            expect(Kind::Semicolon, "';' after the value of " + name.text);
            group.attributes.push_back(std::move(attribute));
            return;
        }
        if (token_.kind != Kind::Open) fail(token_.at, "expected ':' or '(' after " + name.text + ", found " + describe(token_));
        // A group opens with '{' after its names; a complex attribute may end with ';'
        auto values = list(name.text);
        if (token_.kind == Kind::BraceOpen) {
            group.groups.push_back(group_with_names(name, std::move(values)));
            return;
        }
        if (token_.kind == Kind::Semicolon) take();
        group.attributes.push_back({name.text, std::move(values), true, name.at});
    }
};

double number(const std::string& entry, const Position& at, const std::string& where) {
    std::size_t first = entry.find_first_not_of(" \t\r\n");
    std::size_t last = entry.find_last_not_of(" \t\r\n");
    if (first == std::string::npos) fail(at, "an empty entry in " + where);
    const std::string word = entry.substr(first, last - first + 1);
    if (word.find_first_not_of("0123456789+-.eE") != std::string::npos) fail(at, "'" + word + "' in " + where + " is not a number");
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(word.c_str(), &end);
    if (end != word.c_str() + word.size() || errno == ERANGE || !std::isfinite(value))
        fail(at, "'" + word + "' in " + where + " is not a number");
    return value;
}

std::vector<double> numbers(const Value& value, const std::string& where) {
    std::vector<double> found;
    std::size_t start = 0;
    for (;;) {
        const std::size_t comma = value.text.find(',', start);
        found.push_back(number(value.text.substr(start, comma - start), value.at, where));
        if (comma == std::string::npos) return found;
        start = comma + 1;
    }
}

const Attribute* complex_attribute(const Group& group, const std::string& name) {
    const Attribute* attribute = group.attribute(name);
    if (attribute && !attribute->complex) fail(attribute->at, name + " must be written " + name + " (\"...\")");
    return attribute;
}

std::vector<double> index_values(const Attribute& attribute, const std::string& owner) {
    const std::string where = attribute.name + " of " + owner;
    if (attribute.values.size() != 1) fail(attribute.at, where + " must hold one quoted list");
    auto points = numbers(attribute.values.front(), where);
    for (std::size_t i = 1; i < points.size(); ++i)
        if (!(points[i] > points[i - 1])) fail(attribute.at, where + " does not rise at point " + std::to_string(i + 1));
    return points;
}

std::string simple_text(const Group& group, const std::string& name) {
    const Attribute* attribute = group.attribute(name);
    if (!attribute) return {};
    if (attribute->complex || attribute->values.size() != 1) fail(attribute->at, name + " must be written " + name + " : value ;");
    return attribute->values.front().text;
}

std::string counted(std::size_t count, const std::string& one, const std::string& more) {
    return std::to_string(count) + " " + (count == 1 ? one : more);
}

bool ends_with(const std::string& text, const std::string& end) {
    return text.size() >= end.size() && text.compare(text.size() - end.size(), end.size(), end) == 0;
}

void check_tables_in(const Group& library, const Group& group) {
    for (const auto& child : group.groups) {
        if (child.attribute("values")) read_table(library, child);
        check_tables_in(library, child);
    }
}

std::vector<std::string> words_of(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

}  // namespace

Group parse(const std::string& text, const std::string& source) { return Parser(text, source).top(); }

Group read(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw LibertyError("cannot read Liberty file " + path);
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) throw LibertyError("cannot read Liberty file " + path);
    return parse(text.str(), path);
}

Table read_table(const Group& library, const Group& group) {
    Table table;
    table.kind = group.type;
    table.template_name = group.name();
    table.at = group.at;
    const std::string owner = group.type + " (" + table.template_name + ")";

    const auto* values = complex_attribute(group, "values");
    if (!values) fail(group.at, owner + " has no values");
    if (table.template_name == "scalar") {
        if (values->values.size() != 1) fail(values->at, "values of the scalar " + group.type + " must hold one number");
        const auto entries = numbers(values->values.front(), "values of " + owner);
        if (entries.size() != 1) fail(values->at, "values of the scalar " + group.type + " must hold one number");
        table.values = {entries};
        return table;
    }

    const Group* lookup = nullptr;
    for (const auto& candidate : library.groups)
        if (ends_with(candidate.type, "_template") && candidate.name() == table.template_name) lookup = &candidate;
    if (!lookup) fail(group.at, owner + " names a template that the library does not define");
    table.variable_1 = simple_text(*lookup, "variable_1");
    table.variable_2 = simple_text(*lookup, "variable_2");
    for (int axis = 1; axis <= 2; ++axis) {
        const std::string name = "index_" + std::to_string(axis);
        const Attribute* own = complex_attribute(group, name);
        const Attribute* fallback = complex_attribute(*lookup, name);
        auto& points = axis == 1 ? table.index_1 : table.index_2;
        if (own)
            points = index_values(*own, owner);
        else if (fallback)
            points = index_values(*fallback, "template " + table.template_name);
    }
    if (table.index_1.empty()) fail(group.at, owner + " has no index_1, nor has its template");
    if (table.variable_1.empty()) fail(lookup->at, "template " + table.template_name + " has no variable_1");
    if (!table.index_2.empty() && table.variable_2.empty())
        fail(lookup->at, "template " + table.template_name + " has no variable_2");

    const std::string where = "values of " + owner;
    if (table.index_2.empty()) {
        if (values->values.size() != 1) fail(values->at, where + " must hold one quoted list for a table of one index");
        table.values = {numbers(values->values.front(), where)};
        if (table.values.front().size() != table.index_1.size())
            fail(values->at, where + " hold " + counted(table.values.front().size(), "entry", "entries") + ", and index_1 has " +
                                 counted(table.index_1.size(), "point", "points"));
        return table;
    }
    if (values->values.size() != table.index_1.size())
        fail(values->at, where + " hold " + counted(values->values.size(), "row", "rows") + ", and index_1 has " +
                             counted(table.index_1.size(), "point", "points"));
    for (std::size_t row = 0; row < values->values.size(); ++row) {
        const Value& text = values->values[row];
        table.values.push_back(numbers(text, "row " + std::to_string(row + 1) + " of " + where));
        if (table.values.back().size() != table.index_2.size())
            fail(text.at, "row " + std::to_string(row + 1) + " of " + where + " holds " +
                              counted(table.values.back().size(), "entry", "entries") + ", and index_2 has " +
                              counted(table.index_2.size(), "point", "points"));
    }
    return table;
}

void check_tables(const Group& library) {
    for (const Group* cell : library.children("cell")) check_tables_in(library, *cell);
}

std::vector<TimingArc> timing_arcs(const Group& library, const std::string& cell) {
    const Group* found = library.child("cell", cell);
    if (!found) fail(library.at, "library " + library.name() + " has no cell " + cell);
    std::vector<TimingArc> arcs;
    for (const Group* pin : found->children("pin"))
        for (const Group* timing : pin->children("timing")) {
            const std::string related = simple_text(*timing, "related_pin");
            if (words_of(related).empty()) fail(timing->at, "timing group of " + cell + " pin " + pin->name() + " has no related_pin");
            TimingArc arc;
            arc.timing_sense = simple_text(*timing, "timing_sense");
            arc.timing_type = simple_text(*timing, "timing_type");
            if (arc.timing_type.empty()) arc.timing_type = "combinational";
            arc.at = timing->at;
            for (const Group* table : timing->children("cell_rise")) {
                if (arc.cell_rise) fail(table->at, "a second cell_rise in one timing group");
                arc.cell_rise = read_table(library, *table);
            }
            for (const Group* table : timing->children("cell_fall")) {
                if (arc.cell_fall) fail(table->at, "a second cell_fall in one timing group");
                arc.cell_fall = read_table(library, *table);
            }
            for (const auto& pin_name : pin->names)
                for (const auto& related_pin : words_of(related)) {
                    arc.pin = pin_name.text;
                    arc.related_pin = related_pin;
                    arcs.push_back(arc);
                }
        }
    return arcs;
}

std::string time_unit(const Group& library) {
    const std::string unit = simple_text(library, "time_unit");
    if (unit.empty()) fail(library.at, "library " + library.name() + " has no time_unit");
    return unit;
}

}  // namespace amber::liberty
