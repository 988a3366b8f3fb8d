#include "faults/model.h"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>

namespace amber::faults {

namespace {

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string word; in >> word;) words.push_back(word);
    return words;
}

bool is_name(const std::string& word) {
    if (word.empty()) return false;
    return std::all_of(word.begin(), word.end(), [](char c) {
        return (c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_' || c == '\'';
    });
}

class Reader {
public:
    Reader(const std::string& origin) { model.origin = origin; }

    void line(const std::string& text, int number) {
        current = number;
        const auto hash = text.find('#');
        const auto words = words_of(hash == std::string::npos ? text : text.substr(0, hash));
        if (words.empty()) return;
        const auto& head = words[0];
        if (head == "cell")
            cell(words);
        else if (head == "input")
            inputs(words);
        else if (head == "output")
            outputs(words);
        else if (head == "nand" || head == "nor" || head == "inverter" || head == "filter")
            component(words);
        else if (head == "pullup")
            pullup(words);
        else if (head == "label")
            label(words);
        else if (head == "terminals")
            terminals(words);
        else
            fail("unknown component or statement '" + head + "'");
    }

    Model finish() {
        current = 0;
        if (model.name.empty()) fail("no cell line");
        if (model.inputs.empty()) fail("no input port");
        if (model.outputs.empty()) fail("no output port");
        check_nets();
        return model;
    }

private:
    Model model;
    int current = 0;
    std::map<std::string, int> declared;  // port or component name to its line
    std::map<std::string, int> output_lines;

    [[noreturn]] void fail(const std::string& message) const {
        throw ModelError(current ? model.where(current) + ": " + message : model.origin + ": " + message);
    }

    void name_check(const std::string& word, const char* what) const {
        if (!is_name(word)) fail(std::string("'") + word + "' is not a " + what + " name");
    }

    void unique(const std::string& name) {
        const auto [at, added] = declared.emplace(name, current);
        if (!added) fail(name + " is declared already on line " + std::to_string(at->second));
    }

    void cell(const std::vector<std::string>& words) {
        if (words.size() != 2) fail("a cell line takes one name");
        if (!model.name.empty()) fail("a second cell line");
        name_check(words[1], "cell");
        model.name = words[1];
    }

    void inputs(const std::vector<std::string>& words) {
        if (words.size() < 2) fail("an input line needs at least one NAME=VALUE");
        for (std::size_t i = 1; i < words.size(); ++i) {
            const auto equals = words[i].find('=');
            if (equals == std::string::npos) fail("input '" + words[i] + "' needs its reset value, as NAME=0 or NAME=1");
            const auto name = words[i].substr(0, equals);
            const auto value = words[i].substr(equals + 1);
            name_check(name, "port");
            if (value != "0" && value != "1") fail("input " + name + " has reset value '" + value + "', not 0 or 1");
            unique(name);
            model.inputs.push_back(name);
            model.reset.push_back(value == "1");
        }
    }

    void outputs(const std::vector<std::string>& words) {
        if (words.size() < 2) fail("an output line needs at least one name");
        for (std::size_t i = 1; i < words.size(); ++i) {
            name_check(words[i], "port");
            unique(words[i]);
            model.outputs.push_back(words[i]);
            output_lines[words[i]] = current;
        }
    }

    void component(const std::vector<std::string>& words) {
        Component part;
        part.line = current;
        const auto& head = words[0];
        part.kind = head == "nand" ? Kind::Nand : head == "nor" ? Kind::Nor : head == "inverter" ? Kind::Inverter : Kind::Filter;
        const auto arrow = std::find(words.begin(), words.end(), "->");
        if (words.size() < 2 || arrow == words.end() || arrow + 2 != words.end() || arrow - words.begin() < 2)
            fail(head + " takes NAME INPUT... -> OUTPUT");
        part.name = words[1];
        name_check(part.name, "component");
        for (auto word = words.begin() + 2; word != arrow; ++word) part.inputs.push_back(*word);
        part.output = *(arrow + 1);
        if (part.kind == Kind::Filter) {
            if (part.inputs.size() != 2 || part.inputs[0].rfind("gate=", 0) != 0 || part.inputs[1].rfind("source=", 0) != 0)
                fail("filter takes NAME gate=NET source=NET -> OUTPUT");
            part.inputs[0] = part.inputs[0].substr(5);
            part.inputs[1] = part.inputs[1].substr(7);
        }
        if (part.kind == Kind::Inverter && part.inputs.size() != 1) fail("inverter takes one input");
        if ((part.kind == Kind::Nand || part.kind == Kind::Nor) && part.inputs.size() < 2)
            fail(head + " takes two inputs or more");
        for (const auto& net : part.inputs) name_check(net, "net");
        name_check(part.output, "net");
        unique(part.name);
        model.components.push_back(part);
    }

    void pullup(const std::vector<std::string>& words) {
        if (words.size() != 4) fail("pullup takes NAME NET ENABLE");
        for (std::size_t i = 1; i < 4; ++i) name_check(words[i], "net");
        unique(words[1]);
        model.pullups.push_back({words[1], words[2], words[3], current});
    }

    void label(const std::vector<std::string>& words) {
        if (words.size() != 3) fail("label takes LABEL SEGMENT");
        name_check(words[1], "label");
        model.labels.push_back({words[2], words[1], {}, current});
    }

    void terminals(const std::vector<std::string>& words) {
        if (words.size() < 3) fail("terminals takes SEGMENT DEVICE.TERMINAL...");
        SegmentNote note{words[1], "", {words.begin() + 2, words.end()}, current};
        for (const auto& terminal : note.terminals) {
            const auto dot = terminal.rfind('.');
            if (dot == std::string::npos || dot == 0 || terminal.size() != dot + 2 ||
                std::string("dgsb").find(terminal.back()) == std::string::npos)
                fail("'" + terminal + "' is not DEVICE.d, .g, .s or .b");
        }
        model.terminals.push_back(note);
    }

    void check_nets() {
        std::map<std::string, int> drivers;
        for (const auto& input : model.inputs) drivers[input] = declared[input];
        for (const auto& part : model.components) {
            const auto [at, added] = drivers.emplace(part.output, part.line);
            if (!added) {
                current = part.line;
                fail("net " + part.output + " has a second driver; line " + std::to_string(at->second) + " drives it already");
            }
        }
        std::map<std::string, int> readers;
        const auto read = [&](const std::string& net, int line) {
            if (!drivers.count(net)) {
                current = line;
                fail("net " + net + " is read but driven by nothing");
            }
            ++readers[net];
        };
        for (const auto& part : model.components)
            for (const auto& net : part.inputs) read(net, part.line);
        for (const auto& output : model.outputs) read(output, output_lines[output]);
        std::set<std::string> pulled;
        for (const auto& pull : model.pullups) {
            current = pull.line;
            if (!drivers.count(pull.net)) fail("pull-up on net " + pull.net + ", which nothing drives");
            if (std::count(model.inputs.begin(), model.inputs.end(), pull.net)) fail("pull-up on input " + pull.net);
            if (!pulled.insert(pull.net).second) fail("net " + pull.net + " has a second pull-up");
            read(pull.enable, pull.line);
        }
        for (const auto& [net, line] : drivers)
            if (!readers.count(net)) {
                current = line;
                fail("net " + net + " is read by nothing");
            }
    }
};

}  // namespace

std::string Model::where(int line) const { return origin + ":" + std::to_string(line); }

const char* kind_name(Kind kind) {
    switch (kind) {
        case Kind::Nand: return "nand";
        case Kind::Nor: return "nor";
        case Kind::Inverter: return "inverter";
        case Kind::Filter: return "filter";
    }
    return "?";
}

Model parse_model(const std::string& text, const std::string& origin) {
    Reader reader(origin);
    std::istringstream in(text);
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        for (const char c : line)
            if (static_cast<unsigned char>(c) < 0x20 && c != '\t' && c != '\r')
                throw ModelError(origin + ":" + std::to_string(number) + ": not text");
        reader.line(line, number);
    }
    return reader.finish();
}

Model read_model(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw ModelError(path + ": cannot be read");
    std::ostringstream text;
    text << in.rdbuf();
    return parse_model(text.str(), path);
}

}  // namespace amber::faults
