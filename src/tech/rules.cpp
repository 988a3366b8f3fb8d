#include "tech/rules.h"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

namespace amber::tech {

namespace {

const char* const kKnownKit = "ihp-sg13g2";

std::string text(double value) {
    std::ostringstream out;
    out << std::setprecision(12) << value;
    return out.str();
}

// Converts a value to whole units; scale is 1e3 for um to nm and 1e6 for um2 to nm2
geom::Coord whole(const std::string& rule, double value, double scale, const char* unit) {
    const double scaled = value * scale;
    if (!(std::fabs(scaled) < 1e15))
        throw RuleError("rule " + rule + " value " + text(value) + " is out of range");
    const double rounded = std::round(scaled);
    if (std::fabs(scaled - rounded) > 1e-6)
        throw RuleError("rule " + rule + " value " + text(value) + " is not a whole " + unit);
    return static_cast<geom::Coord>(rounded);
}

}  // namespace

std::string Rules::rule_file(const std::string& pdk_root, const std::string& kit) {
    if (kit != kKnownKit) throw RuleError("unknown kit " + kit + " (only " + kKnownKit + " has a rule file)");
    return pdk_root + "/" + kit + "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
}

Rules Rules::for_kit(const std::string& kit) {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') throw RuleError("PDK_ROOT is not set, cannot find the rule file of " + kit);
    const std::string path = rule_file(root, kit);
    std::error_code error;
    if (!std::filesystem::is_directory(std::string(root) + "/" + kit, error))
        throw RuleError("PDK_ROOT " + std::string(root) + " has no kit folder " + kit + ", so the rule file " + path +
                        " cannot be found");
    return load(path);
}

Rules Rules::load(const std::string& path) {
    namespace fs = std::filesystem;
    std::error_code error;
    if (!fs::exists(path, error)) throw RuleError("rule file " + path + " does not exist");
    if (!fs::is_regular_file(path, error)) throw RuleError("rule file " + path + " is not a regular file");
    std::ifstream stream(path);
    if (!stream) throw RuleError("rule file " + path + " cannot be read");

    nlohmann::json document;
    try {
        document = nlohmann::json::parse(stream);
    } catch (const nlohmann::json::exception& e) {
        throw RuleError("rule file " + path + " is not JSON: " + e.what());
    }
    if (!document.is_object() || !document.contains("drc_rules") || !document["drc_rules"].is_object())
        throw RuleError("rule file " + path + " has no drc_rules object");

    Rules rules;
    rules.path_ = path;
    for (const auto& [key, value] : document["drc_rules"].items()) {
        if (value.is_number())
            rules.values_[key] = value.get<double>();
        else
            rules.garbled_[key] = value.dump();
    }
    return rules;
}

// The file names some rules differently from the deck. Metal2 to Metal5 share the Mn_ keys
// and Via2 to Via4 the Vn_ keys, so every lookup goes through this table rather than
// deriving the key from the rule name. The width and parallel-run thresholds of M1.e and
// M2.e get names of their own.
// M2.c1 (0.05 in sg13g2_maximal.drc) is left out because the file has no Mn_c1 key.
const std::map<std::string, std::string>& Rules::keys() {
    static const std::map<std::string, std::string> table = {
        {"grid", "grid"},

        {"NW.a", "NW_a"},
        {"NW.b", "NW_b"},
        {"NW.c", "NW_c"},
        {"NW.d", "NW_d"},
        {"NW.e", "NW_e"},
        {"NW.f", "NW_f"},

        {"Act.a", "Act_a"},
        {"Act.b", "Act_b"},
        {"Act.c", "Act_c"},
        {"Act.d", "Act_d"},

        {"Gat.a", "Gat_a"},
        {"Gat.b", "Gat_b"},
        {"Gat.c", "Gat_c"},
        {"Gat.d", "Gat_d"},
        {"Gat.e", "Gat_e"},

        {"pSD.a", "pSD_a"},
        {"pSD.b", "pSD_b"},
        {"pSD.c", "pSD_c"},
        {"pSD.d", "pSD_d"},
        {"pSD.c1", "pSD_c1"},
        {"pSD.d1", "pSD_d1"},
        {"pSD.i", "pSD_i"},
        {"pSD.j", "pSD_j"},
        {"pSD.k", "pSD_k"},

        {"Cnt.a", "Cnt_a"},
        {"Cnt.b", "Cnt_b"},
        {"Cnt.c", "Cnt_c"},
        {"Cnt.d", "Cnt_d"},
        {"Cnt.e", "Cnt_e"},
        {"Cnt.f", "Cnt_f"},
        {"Cnt.g1", "Cnt_g1"},
        {"Cnt.g2", "Cnt_g2"},

        {"M1.a", "M1_a"},
        {"M1.b", "M1_b"},
        {"M1.c", "M1_c"},
        {"M1.c1", "M1_c1"},
        {"M1.d", "M1_d"},
        {"M1.e", "M1_e"},
        {"M1.e.width", "M1_e_w"},
        {"M1.e.run", "M1_e_cr"},

        {"V1.a", "V1_a"},
        {"V1.b", "V1_b"},
        {"V1.c", "V1_c"},
        {"V1.c1", "V1_c1"},

        {"M2.a", "Mn_a"},
        {"M2.b", "Mn_b"},
        {"M2.c", "Mn_c"},
        {"M2.d", "Mn_d"},
        {"M2.e", "Mn_e"},
        {"M2.e.width", "Mn_e_w"},
        {"M2.e.run", "Mn_e_cr"},

        {"LU.a", "LU_a"},
        {"LU.b", "LU_b"},
    };
    return table;
}

bool Rules::is_area(const std::string& rule) {
    static const std::set<std::string> areas = {"Act.d", "Gat.e", "pSD.k", "M1.d", "M2.d"};
    return areas.count(rule) != 0;
}

double Rules::um(const std::string& rule) const {
    const auto entry = keys().find(rule);
    if (entry == keys().end()) throw RuleError("unknown rule " + rule);
    const std::string& key = entry->second;
    if (const auto value = values_.find(key); value != values_.end()) return value->second;
    if (const auto held = garbled_.find(key); held != garbled_.end())
        throw RuleError("rule " + rule + " (key " + key + ") holds " + held->second + ", not a number, in " +
                        path_);
    throw RuleError("rule " + rule + ": key " + key + " is missing from " + path_);
}

geom::Coord Rules::nm(const std::string& rule) const {
    if (is_area(rule)) throw RuleError("rule " + rule + " is an area, read it with nm2");
    return whole(rule, um(rule), 1e3, "nm");
}

geom::Coord Rules::nm2(const std::string& rule) const {
    if (keys().count(rule) != 0 && !is_area(rule)) throw RuleError("rule " + rule + " is a length, read it with nm");
    return whole(rule, um(rule), 1e6, "nm2");
}

}  // namespace amber::tech
