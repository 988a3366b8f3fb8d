#include "verilog/verilog_writer.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <fstream>
#include <set>
#include <sstream>
#include <utility>

namespace amber::verilog {

namespace {

[[noreturn]] void fail_at(const liberty::Position& at, const std::string& message) {
    throw liberty::LibertyError(at.text() + ": " + message);
}

bool is_identifier_character(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; }

struct Word {
    std::string text;
    std::size_t offset = 0;
};

// Identifiers and single characters of the text, outside comments and strings
std::vector<Word> words_of(const std::string& text) {
    std::vector<Word> words;
    std::size_t at = 0;
    while (at < text.size()) {
        const char c = text[at];
        if (c == '/' && at + 1 < text.size() && text[at + 1] == '/') {
            at = text.find('\n', at);
            if (at == std::string::npos) break;
        } else if (c == '/' && at + 1 < text.size() && text[at + 1] == '*') {
            at = text.find("*/", at + 2);
            if (at == std::string::npos) break;
            at += 2;
        } else if (c == '"') {
            at = text.find('"', at + 1);
            if (at == std::string::npos) break;
            ++at;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++at;
        } else if (is_identifier_character(c) || c == '`') {
            const std::size_t start = at++;
            while (at < text.size() && is_identifier_character(text[at])) ++at;
            words.push_back({text.substr(start, at - start), start});
        } else {
            words.push_back({std::string(1, c), at++});
        }
    }
    return words;
}

int line_of(const std::string& text, std::size_t offset) {
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(offset), '\n'));
}

}  // namespace

double path_delay(const liberty::Table& table, const std::string& arc) {
    const std::string what = table.kind + " of " + arc;
    const std::set<std::string> variables{table.variable_1, table.variable_2};
    if (variables != std::set<std::string>{"input_net_transition", "total_output_net_capacitance"})
        fail_at(table.at, what + " is not a table over input_net_transition and total_output_net_capacitance");
    const bool transition_first = table.variable_1 == "input_net_transition";
    const std::size_t row = transition_first ? kTransitionPoint : kLoadPoint;
    const std::size_t column = transition_first ? kLoadPoint : kTransitionPoint;
    if (table.index_1.size() <= row || table.index_2.size() <= column)
        fail_at(table.at, what + " has " + std::to_string(table.index_1.size()) + " by " +
                              std::to_string(table.index_2.size()) + " points, and the path delay is taken at index_1[" +
                              std::to_string(row) + "], index_2[" + std::to_string(column) + "]");
    const double delay = table.values[row][column];
    if (!(delay > 0))
        fail_at(table.at, what + " is " + number_text(delay) + " at index_1[" + std::to_string(row) + "], index_2[" +
                              std::to_string(column) + "], and a path delay must be positive");
    return delay;
}

std::string number_text(double value) {
    char buffer[64];
    const auto done = std::to_chars(buffer, buffer + sizeof buffer, value);
    return std::string(buffer, done.ptr);
}

std::string specify_line(const liberty::TimingArc& arc, const std::string& cell) {
    const std::string name = cell + " " + arc.pin + " from " + arc.related_pin;
    if (arc.timing_type != "combinational")
        fail_at(arc.at, "timing_type " + arc.timing_type + " of " + name + " has no Verilog path here");
    if (arc.cell_rise && arc.cell_fall)
        return "(" + arc.related_pin + " => " + arc.pin + ") = (" + number_text(path_delay(*arc.cell_rise, name)) + ", " +
               number_text(path_delay(*arc.cell_fall, name)) + ");";
    if (!arc.cell_rise && !arc.cell_fall) fail_at(arc.at, name + " has neither cell_rise nor cell_fall");

    // The input edge that moves the output the one way the arc is characterised
    const bool rise = arc.cell_rise.has_value();
    std::string edge;
    if (arc.timing_sense == "positive_unate")
        edge = rise ? "posedge" : "negedge";
    else if (arc.timing_sense == "negative_unate")
        edge = rise ? "negedge" : "posedge";
    else
        fail_at(arc.at, name + " has only " + (rise ? "cell_rise" : "cell_fall") + " and timing_sense '" +
                            arc.timing_sense + "', so no input edge can be named");
    const double delay = path_delay(rise ? *arc.cell_rise : *arc.cell_fall, name);
    return "(" + edge + " " + arc.related_pin + " => (" + arc.pin + " : 1'b" + (rise ? "1" : "0") + ")) = " +
           number_text(delay) + ";";
}

std::string specify_block(const std::vector<liberty::TimingArc>& arcs, const std::string& cell) {
    if (arcs.empty()) return {};
    std::set<std::pair<std::string, std::string>> seen;
    std::string block = "  specify\n";
    for (const auto& arc : arcs) {
        if (!seen.insert({arc.related_pin, arc.pin}).second)
            fail_at(arc.at, "a second timing group of " + cell + " " + arc.pin + " from " + arc.related_pin +
                                "; state-dependent paths are not written");
        block += "    " + specify_line(arc, cell) + "\n";
    }
    return block + "  endspecify\n";
}

std::string timescale(const std::string& time_unit) {
    for (const std::string magnitude : {"1", "10", "100"}) {
        if (time_unit == magnitude + "ns") return "`timescale " + time_unit + "/1ps";
        if (time_unit == magnitude + "ps") return "`timescale " + time_unit + "/1fs";
    }
    throw VerilogError("time_unit \"" + time_unit + "\" is not one of 1, 10 or 100 ns or ps");
}

Model parse_model(const std::string& text, const std::string& source, const std::string& cell) {
    const auto fail = [&](std::size_t offset, const std::string& message) {
        throw VerilogError(source + ":" + std::to_string(line_of(text, offset)) + ": " + message);
    };
    const auto words = words_of(text);
    Model model{cell, source, text, {}};
    std::size_t module_at = words.size(), end_at = words.size();
    for (std::size_t i = 0; i < words.size(); ++i) {
        const std::string& word = words[i].text;
        if (word == "module" || word == "macromodule") {
            if (module_at != words.size()) fail(words[i].offset, "a second module; each file holds the model of one cell");
            module_at = i;
        } else if (word == "endmodule") {
            if (end_at != words.size()) fail(words[i].offset, "a second endmodule");
            end_at = i;
        } else if (word == "specify") {
            fail(words[i].offset, "the model has a specify block already");
        }
    }
    if (module_at == words.size() || end_at == words.size() || end_at < module_at)
        fail(text.size(), "no module ... endmodule of " + cell);
    if (module_at + 1 >= end_at || words[module_at + 1].text != cell)
        fail(words[module_at].offset, "the module is not named " + cell);

    // Ports of `module NAME (A, B, Y);`, the last word of each taken as its name
    std::size_t at = module_at + 2;
    if (at >= end_at || words[at].text != "(") fail(words[module_at].offset, "module " + cell + " has no port list");
    std::string last;
    for (++at; at < end_at && words[at].text != ")"; ++at) {
        if (words[at].text == ",") {
            model.ports.push_back(last);
            last.clear();
        } else {
            last = words[at].text;
        }
    }
    if (at >= end_at) fail(words[module_at].offset, "the port list of " + cell + " is not closed");
    if (!last.empty()) model.ports.push_back(last);
    for (const auto& port : model.ports)
        if (port.empty() || !is_identifier_character(port[0]))
            fail(words[module_at].offset, "the port list of " + cell + " is not a list of names");
    return model;
}

Model read_model(const std::string& path, const std::string& cell) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw VerilogError("cannot read the model of " + cell + " from " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return parse_model(text.str(), path, cell);
}

std::string with_specify(const Model& model, const std::string& block) {
    const auto words = words_of(model.text);
    const auto end = std::find_if(words.begin(), words.end(), [](const Word& word) { return word.text == "endmodule"; });
    if (end == words.end()) throw VerilogError(model.source + ": no endmodule");
    std::string text = model.text;
    if (block.empty()) return text.empty() || text.back() == '\n' ? text : text + '\n';
    const std::size_t newline = text.rfind('\n', end->offset);
    const std::size_t line_start = newline == std::string::npos ? 0 : newline + 1;
    const bool alone = text.find_first_not_of(" \t", line_start) == end->offset;
    if (alone)
        text.insert(line_start, block);
    else
        text.insert(end->offset, "\n" + block);
    if (text.back() != '\n') text += '\n';
    return text;
}

std::string library_text(const liberty::Group& library, const std::vector<Model>& models, const std::string& first_line) {
    std::string text = first_line + "\n" + timescale(liberty::time_unit(library)) + "\n";
    for (const auto& model : models) {
        const auto arcs = liberty::timing_arcs(library, model.cell);
        for (const auto& arc : arcs)
            for (const auto& pin : {arc.pin, arc.related_pin})
                if (std::find(model.ports.begin(), model.ports.end(), pin) == model.ports.end())
                    throw VerilogError(arc.at.text() + ": " + model.cell + " " + arc.pin + " from " + arc.related_pin +
                                       " names " + pin + ", which is not a port of the model in " + model.source);
        text += "\n" + with_specify(model, specify_block(arcs, model.cell));
    }
    return text;
}

}  // namespace amber::verilog
