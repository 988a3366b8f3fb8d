#include "cells/schematic.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace amber::cells {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> out;
    for (std::string word; in >> word;) out.push_back(word);
    return out;
}

// Joins '+' continuation lines and drops comments and blank lines
std::vector<std::pair<int, std::string>> logical_lines(const std::string& text) {
    std::vector<std::pair<int, std::string>> lines;
    std::istringstream in(text);
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        if (auto at = line.find_first_of(";$"); at != std::string::npos) line.erase(at);
        auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '*') continue;
        line = line.substr(first);
        if (line[0] == '+') {
            if (lines.empty()) throw SchematicError("line " + std::to_string(number) + ": continuation with nothing before it");
            lines.back().second += " " + line.substr(1);
        } else {
            lines.emplace_back(number, line);
        }
    }
    return lines;
}

}  // namespace

geom::Coord spice_length_nm(const std::string& value, const std::string& where) {
    static const std::map<std::string, double> scale{
        {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6}, {"m", 1e-3}, {"", 1.0}};
    std::size_t used = 0;
    double number = 0;
    try {
        number = std::stod(value, &used);
    } catch (const std::exception&) {
        throw SchematicError(where + ": '" + value + "' is not a number");
    }
    std::string suffix = lower(value.substr(used));
    if (suffix == "meg" || !scale.count(suffix)) throw SchematicError(where + ": '" + value + "' has an unknown scale");
    double nm = number * scale.at(suffix) * 1e9;
    double whole = std::round(nm);
    if (std::abs(nm - whole) > 1e-6 || whole <= 0)
        throw SchematicError(where + ": '" + value + "' is not a positive whole number of nanometres");
    return static_cast<geom::Coord>(whole);
}

const Transistor& Schematic::device(const std::string& device_name) const {
    for (const auto& d : devices)
        if (d.name == device_name) return d;
    throw SchematicError(name + ": no device " + device_name);
}

bool Schematic::has_port(const std::string& port) const {
    return std::find(ports.begin(), ports.end(), port) != ports.end();
}

Schematic parse_schematic(const std::string& text, const std::string& origin) {
    Schematic schematic;
    schematic.origin = origin;
    bool inside = false, ended = false;
    for (const auto& [number, line] : logical_lines(text)) {
        const std::string where = origin + ":" + std::to_string(number);
        auto parts = words(line);
        const std::string head = lower(parts[0]);
        if (head == ".subckt") {
            if (inside || !schematic.name.empty()) throw SchematicError(where + ": only one .subckt is expected");
            if (parts.size() < 2) throw SchematicError(where + ": .subckt without a name");
            schematic.name = parts[1];
            schematic.ports.assign(parts.begin() + 2, parts.end());
            inside = true;
        } else if (head == ".ends") {
            if (!inside) throw SchematicError(where + ": .ends without .subckt");
            inside = false;
            ended = true;
        } else if (head[0] == '.') {
            if (inside) throw SchematicError(where + ": unexpected control line " + parts[0] + " inside the subcircuit");
        } else if (!inside) {
            throw SchematicError(where + ": element outside the subcircuit");
        } else if (head[0] == 'x' || head[0] == 'm') {
            if (parts.size() < 6) throw SchematicError(where + ": a transistor needs drain, gate, source, bulk and model");
            Transistor device;
            device.name = parts[0];
            device.drain = parts[1];
            device.gate = parts[2];
            device.source = parts[3];
            device.bulk = parts[4];
            const std::string model = parts[5];
            if (model == "sg13_lv_nmos") device.channel = Channel::N;
            else if (model == "sg13_lv_pmos") device.channel = Channel::P;
            else throw SchematicError(where + ": model " + model + " is not sg13_lv_nmos or sg13_lv_pmos");
            for (std::size_t i = 6; i < parts.size(); ++i) {
                auto equals = parts[i].find('=');
                if (equals == std::string::npos) throw SchematicError(where + ": parameter '" + parts[i] + "' has no value");
                const std::string key = lower(parts[i].substr(0, equals));
                const std::string value = parts[i].substr(equals + 1);
                if (key == "w") device.width = spice_length_nm(value, where);
                else if (key == "l") device.length = spice_length_nm(value, where);
                else if (key == "ng") {
                    try {
                        device.fingers = std::stoi(value);
                    } catch (const std::exception&) {
                        throw SchematicError(where + ": ng='" + value + "' is not a whole number");
                    }
                    if (device.fingers < 1) throw SchematicError(where + ": ng must be at least 1");
                } else if (key == "m") {
                    if (value != "1") throw SchematicError(where + ": m other than 1 is not drawn; use ng");
                } else {
                    throw SchematicError(where + ": parameter " + key + " is not read by the recipes");
                }
            }
            if (device.width == 0 || device.length == 0) throw SchematicError(where + ": " + device.name + " needs w and l");
            schematic.devices.push_back(device);
        } else {
            throw SchematicError(where + ": element " + parts[0] + " is not a transistor");
        }
    }
    if (schematic.name.empty()) throw SchematicError(origin + ": no .subckt");
    if (!ended) throw SchematicError(origin + ": .subckt " + schematic.name + " has no .ends");
    return schematic;
}

Schematic read_schematic(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw SchematicError(path + ": cannot be read");
    std::stringstream text;
    text << in.rdbuf();
    return parse_schematic(text.str(), path);
}

}  // namespace amber::cells
