#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace amber::spice {

// One "@m key=value ..." line that a deck echoes after its measurements
struct Record {
    std::map<std::string, std::string> fields;
    int line = 0;

    const std::string& field(const std::string& key) const;
    // A measured value; a missing, failed or unparsed one throws naming WHERE, the key and the log line
    double number(const std::string& key, const std::string& where) const;
    std::string label() const;                     // cell, event or state, and point, for messages
};

std::vector<Record> records(const std::string& log);

// A value as ngspice prints it ("1.83984E-11"); throws on anything else, an empty field included
double parse_number(const std::string& text);

// SPICE time and capacitance for deck text
std::string seconds(double value);

std::string model_lines(const std::string& process);
void write_spiceinit(const std::filesystem::path& folder);

// Runs `ngspice -b DECK` in FOLDER with its log in FOLDER/LOG; throws when ngspice fails or reports an
// error that voids the session
std::string run(const std::filesystem::path& folder, const std::string& deck, const std::string& log);

}  // namespace amber::spice
