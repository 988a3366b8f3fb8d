#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace amber::liberty {

class LibertyError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Position {
    std::string source;
    int line = 0;
    int column = 0;

    std::string text() const;  // source:line:column
};

// A word or a quoted string, as written; a string keeps its text without the quotes and continuations
struct Value {
    std::string text;
    bool quoted = false;
    Position at;
};

// `name : value ;` is simple, `name (value, ...) ;` is complex
struct Attribute {
    std::string name;
    std::vector<Value> values;
    bool complex = false;
    Position at;
};

struct Group {
    std::string type;
    std::vector<Value> names;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    Position at;

    std::string name() const;  // the first name, empty for `timing ()`
    const Attribute* attribute(const std::string& attribute_name) const;
    std::vector<const Group*> children(const std::string& child_type) const;
    const Group* child(const std::string& child_type, const std::string& child_name) const;
};

// One top-level group, normally `library`. Comments (/* */ and //) and backslash continuations are read
// anywhere. An unbalanced brace, an unterminated string or comment, or a statement of any other shape is
// a LibertyError that names source:line:column.
Group parse(const std::string& text, const std::string& source);

// A missing or unreadable file is a LibertyError naming the path
Group read(const std::string& path);

// A lookup table, values[i][j] at index_1[i] and index_2[j]; a table of one index has one row, and a
// scalar one a single entry
struct Table {
    std::string kind;  // cell_rise, cell_fall, rise_power
    std::string template_name;
    std::string variable_1, variable_2;
    std::vector<double> index_1, index_2;
    std::vector<std::vector<double>> values;
    Position at;
};

// A table group, with its indices taken from the group or else from the library's template of that name
// (lu_table_template, power_lut_template). A non-numeric entry, an index that does not rise, or values
// that do not fit the indices is a LibertyError.
Table read_table(const Group& library, const Group& table);

// Reads every table of every cell, so that a garbled one fails even where no arc is taken from it
void check_tables(const Group& library);

struct TimingArc {
    std::string pin;
    std::string related_pin;
    std::string timing_sense;  // positive_unate, negative_unate, non_unate
    std::string timing_type;   // combinational when the group names none
    std::optional<Table> cell_rise, cell_fall;
    Position at;
};

// The timing groups of each pin of the cell, one arc per related pin, in the order of the file.
// A cell the library lacks is a LibertyError.
std::vector<TimingArc> timing_arcs(const Group& library, const std::string& cell);

// The library's time_unit ("1ns"), a LibertyError when it has none
std::string time_unit(const Group& library);

}  // namespace amber::liberty
