#pragma once

#include <map>
#include <stdexcept>
#include <string>

#include "geom/geom.h"

namespace amber::tech {

class RuleError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Rule values read from the kit's sg13g2_tech_default.json at run time.
// Queries use the deck's rule names (M2.b); one table maps each to the file's key (Mn_b).
class Rules {
public:
    // The rule file of a kit under PDK_ROOT; any kit but ihp-sg13g2 is an error naming it
    static std::string rule_file(const std::string& pdk_root, const std::string& kit);
    // Reads PDK_ROOT from the environment; an unset PDK_ROOT is an error
    static Rules for_kit(const std::string& kit = "ihp-sg13g2");
    // A missing, unreadable or garbled file is an error naming the path
    static Rules load(const std::string& path);

    // Deck rule name to file key, for every rule the tool uses
    static const std::map<std::string, std::string>& keys();
    // True for a rule given in um2 (read it with nm2)
    static bool is_area(const std::string& rule);

    double um(const std::string& rule) const;           // value as the file gives it (um or um2)
    geom::Coord nm(const std::string& rule) const;      // a length, in whole nm
    geom::Coord nm2(const std::string& rule) const;     // an area, in nm2
    const std::string& path() const { return path_; }

private:
    std::string path_;
    std::map<std::string, double> values_;  // by file key, numbers only
    std::map<std::string, std::string> garbled_;  // by file key, what a non-number held
};

}  // namespace amber::tech
