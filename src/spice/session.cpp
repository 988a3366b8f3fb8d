#include "spice/session.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace amber::spice {

namespace fs = std::filesystem;

const std::string& Record::field(const std::string& key) const {
    const auto found = fields.find(key);
    if (found == fields.end()) throw std::runtime_error(label() + ": no " + key + " in log line " + std::to_string(line));
    return found->second;
}

double Record::number(const std::string& key, const std::string& where) const {
    const auto found = fields.find(key);
    if (found == fields.end())
        throw std::runtime_error(where + ": no measurement " + key + " in log line " + std::to_string(line));
    try {
        return parse_number(found->second);
    } catch (const std::exception&) {
        throw std::runtime_error(where + ": measurement " + key + " failed or is unparsed (\"" + found->second +
                                 "\") in log line " + std::to_string(line));
    }
}

std::string Record::label() const {
    std::string text;
    for (const char* key : {"cell", "event", "state", "slew", "load"}) {
        const auto found = fields.find(key);
        if (found != fields.end()) text += (text.empty() ? "" : " ") + std::string(key) + "=" + found->second;
    }
    return text.empty() ? "record" : text;
}

std::vector<Record> records(const std::string& log) {
    std::vector<Record> found;
    std::istringstream lines(log);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (line.rfind("@m ", 0) != 0) continue;
        Record record;
        record.line = number;
        std::istringstream words(line.substr(3));
        std::string word;
        while (words >> word) {
            const auto equals = word.find('=');
            if (equals == std::string::npos || equals == 0)
                throw std::runtime_error("log line " + std::to_string(number) + ": garbled field \"" + word + "\"");
            const auto key = word.substr(0, equals);
            if (!record.fields.emplace(key, word.substr(equals + 1)).second)
                throw std::runtime_error("log line " + std::to_string(number) + ": " + key + " given twice");
        }
        found.push_back(std::move(record));
    }
    return found;
}

double parse_number(const std::string& text) {
    if (text.empty()) throw std::runtime_error("empty value");
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || !std::isfinite(value))
        throw std::runtime_error("not a number: \"" + text + "\"");
    return value;
}

std::string seconds(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string model_lines(const std::string& process) {
    if (process != "tt" && process != "ss" && process != "ff")
        throw std::runtime_error("no MOS corner for process " + process);
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
    return ".lib " + (fs::path(root) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib").string() + " mos_" +
           process + "\n";
}

void write_spiceinit(const fs::path& folder) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
    const auto osdi = fs::path(root) / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi";
    if (!fs::exists(osdi)) throw std::runtime_error("no PSP model at " + osdi.string());
    std::ofstream out(folder / ".spiceinit");
    out << "set num_threads=1\nset ngbehavior=hsa\nosdi '" << osdi.string() << "'\n";
    if (!out) throw std::runtime_error("cannot write " + (folder / ".spiceinit").string());
}

std::string run(const fs::path& folder, const std::string& deck, const std::string& log) {
    const std::string command = "cd '" + folder.string() + "' && ngspice -b '" + deck + "' > '" + log + "' 2>&1";
    const int status = std::system(command.c_str());
    std::ifstream in(folder / log);
    std::stringstream text;
    text << in.rdbuf();
    if (status != 0) throw std::runtime_error("ngspice failed on " + (folder / deck).string() + ", see " + log);
    std::istringstream lines(text.str());
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        for (const char* fatal : {"timestep too small", "simulation(s) aborted", "Unable to find definition",
                                  "incomplete or empty netlist", "Error on line"})
            if (line.find(fatal) != std::string::npos)
                throw std::runtime_error((folder / log).string() + " line " + std::to_string(number) + ": " + line);
    }
    return text.str();
}

}  // namespace amber::spice
