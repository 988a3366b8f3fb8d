#include "lef/lef_reader.h"

#include <cctype>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <tuple>
#include <utility>

namespace amber::lef {

namespace {

struct Line {
    int number = 0;
    std::vector<std::string> words;
};

bool is_space(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

// A quoted string is one word with its quotes, and '#' outside quotes starts a comment
std::vector<Line> split_lines(const std::string& text, const std::string& source) {
    std::vector<Line> lines;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        Line line{number, {}};
        for (std::size_t at = 0; at < raw.size();) {
            if (is_space(raw[at])) {
                ++at;
            } else if (raw[at] == '#') {
                break;
            } else if (raw[at] == '"') {
                const auto close = raw.find('"', at + 1);
                if (close == std::string::npos)
                    throw LefError(source + ":" + std::to_string(number) + ": a quoted string is not closed on its line");
                line.words.push_back(raw.substr(at, close + 1 - at));
                at = close + 1;
            } else {
                const auto start = at;
                while (at < raw.size() && !is_space(raw[at]) && raw[at] != '"') ++at;
                line.words.push_back(raw.substr(start, at - start));
            }
        }
        if (!line.words.empty()) lines.push_back(std::move(line));
    }
    return lines;
}

class Reader {
public:
    Reader(const std::string& text, std::string source)
        : lines_(split_lines(text, source)), source_(std::move(source)) {
        last_line_ = lines_.empty() ? 1 : lines_.back().number;
    }

    std::vector<Macro> library() {
        if (lines_.empty()) fail(1, "the file holds no LEF statement");
        std::vector<Macro> macros;
        open_.push_back({"the library", lines_.front().number, "LIBRARY"});
        for (;;) {
            const Line& line = next_line();
            const std::string& key = line.words[0];
            if (key == "VERSION" || key == "BUSBITCHARS" || key == "DIVIDERCHAR") {
                if (arguments(line).size() != 1) fail(line, key + " takes one value");
            } else if (key == "UNITS") {
                units(line);
            } else if (key == "PROPERTYDEFINITIONS") {
                property_definitions(line);
            } else if (key == "SITE") {
                site(line);
            } else if (key == "MACRO") {
                macros.push_back(macro(line));
            } else if (key == "END") {
                close(line, "LIBRARY");
                break;
            } else {
                fail(line, "unknown statement " + key + " in the library");
            }
        }
        if (next_ < lines_.size()) fail(lines_[next_], "text after END LIBRARY");
        return macros;
    }

private:
    struct Block {
        std::string what;
        int line;
        std::string end;  // the word after END that closes it, empty for a bare END
    };

    std::vector<Line> lines_;
    std::size_t next_ = 0;
    std::string source_;
    int last_line_ = 1;
    std::vector<Block> open_;

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw LefError(source_ + ":" + std::to_string(line) + ": " + message);
    }
    [[noreturn]] void fail(const Line& line, const std::string& message) const { fail(line.number, message); }

    const Line& next_line() {
        if (next_ >= lines_.size()) {
            const Block& block = open_.back();
            fail(last_line_, "the file ends inside " + block.what + " from line " + std::to_string(block.line) +
                                 ", whose END" + (block.end.empty() ? "" : " " + block.end) + " is missing");
        }
        return lines_[next_++];
    }

    // The words between the keyword and the ';' that must end the line
    std::vector<std::string> arguments(const Line& line) const {
        const auto& words = line.words;
        if (words.size() < 2 || words.back() != ";")
            fail(line, words[0] + " statement does not end with ' ;' on its line");
        std::vector<std::string> values(words.begin() + 1, words.end() - 1);
        for (const auto& value : values)
            if (value == ";") fail(line, "more than one statement on the line");
        return values;
    }

    // The END that closes the innermost open block
    void close(const Line& line, const std::string& end) {
        const Block& block = open_.back();
        const bool bare = line.words.size() == 1 && end.empty();
        const bool named = line.words.size() == 2 && line.words[1] == end;
        if (!bare && !named)
            fail(line, "END" + std::string(line.words.size() > 1 ? " " + line.words[1] : "") + " does not close " +
                           block.what + " from line " + std::to_string(block.line) + ", END" +
                           (end.empty() ? "" : " " + end) + " expected");
        open_.pop_back();
    }

    // Micrometres with at most three decimals, to nm on the 5 nm grid
    geom::Coord number(const Line& line, const std::string& word) const {
        std::size_t at = word[0] == '-' ? 1 : 0;
        const std::size_t whole_start = at;
        while (at < word.size() && std::isdigit(static_cast<unsigned char>(word[at]))) ++at;
        const std::size_t whole_digits = at - whole_start;
        std::string fraction;
        bool point = false;
        if (at < word.size() && word[at] == '.') {
            point = true;
            const std::size_t fraction_start = ++at;
            while (at < word.size() && std::isdigit(static_cast<unsigned char>(word[at]))) ++at;
            fraction = word.substr(fraction_start, at - fraction_start);
        }
        if (whole_digits == 0 || (point && fraction.empty()) || at != word.size())
            fail(line, "bad number '" + word + "'");
        if (whole_digits > 9) fail(line, "number " + word + " is out of range");
        if (fraction.size() > 3 && fraction.find_first_not_of('0', 3) != std::string::npos)
            fail(line, "number " + word + " is not a whole nanometre");
        fraction.resize(3, '0');
        geom::Coord value = std::stoll(word.substr(whole_start, whole_digits)) * 1000 + std::stoll(fraction);
        if (word[0] == '-') value = -value;
        if (!geom::on_grid(value)) fail(line, word + " is off the " + std::to_string(geom::kGrid) + " nm grid");
        return value;
    }

    // Antenna figures are plain decimals, not held to the grid
    void decimal(const Line& line, const std::string& word) const {
        const auto point = word.find('.');
        const std::string whole = word.substr(0, point);
        const std::string fraction = point == std::string::npos ? "0" : word.substr(point + 1);
        const auto digits = [](const std::string& part) {
            return !part.empty() && part.find_first_not_of("0123456789") == std::string::npos;
        };
        if (!digits(whole) || !digits(fraction)) fail(line, "bad number '" + word + "'");
    }

    // Each definition names the object, the property and its type, and may add a RANGE and a value
    void property_definitions(const Line& opening) {
        if (opening.words.size() != 1) fail(opening, "PROPERTYDEFINITIONS takes no value");
        open_.push_back({"PROPERTYDEFINITIONS", opening.number, "PROPERTYDEFINITIONS"});
        static const std::set<std::string> objects = {"LIBRARY", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "MACRO",
                                                      "PIN"};
        static const std::set<std::string> types = {"INTEGER", "REAL", "STRING"};
        for (;;) {
            const Line& line = next_line();
            const std::string& key = line.words[0];
            if (key == "END") {
                close(line, "PROPERTYDEFINITIONS");
                return;
            }
            if (!objects.count(key)) fail(line, "unknown object " + key + " in PROPERTYDEFINITIONS");
            const auto values = arguments(line);
            if (values.size() < 2 || !types.count(values[1]))
                fail(line, key + " NAME INTEGER, REAL or STRING ; expected");
        }
    }

    // A site of the library; the macros' SITE names one
    void site(const Line& opening) {
        if (opening.words.size() != 2) fail(opening, "SITE takes one name");
        const std::string name = opening.words[1];
        open_.push_back({"SITE " + name, opening.number, name});
        for (;;) {
            const Line& line = next_line();
            const std::string& key = line.words[0];
            if (key == "CLASS") {
                const auto values = arguments(line);
                if (values.size() != 1 || (values[0] != "CORE" && values[0] != "PAD")) fail(line, "CLASS CORE or PAD expected");
            } else if (key == "SYMMETRY") {
                symmetry(line);
            } else if (key == "SIZE") {
                size(line);
            } else if (key == "END") {
                close(line, name);
                return;
            } else {
                fail(line, "unknown statement " + key + " in SITE " + name);
            }
        }
    }

    void symmetry(const Line& line) const {
        const auto values = arguments(line);
        if (values.empty()) fail(line, "SYMMETRY takes a value");
        for (const auto& value : values)
            if (value != "X" && value != "Y" && value != "R90") fail(line, "unknown SYMMETRY " + value);
    }

    // Width and height
    std::pair<geom::Coord, geom::Coord> size(const Line& line) const {
        const auto values = arguments(line);
        if (values.size() != 3 || values[1] != "BY") fail(line, "SIZE W BY H ; expected");
        const geom::Coord width = number(line, values[0]);
        const geom::Coord height = number(line, values[2]);
        if (width <= 0 || height <= 0) fail(line, "SIZE must be positive");
        return {width, height};
    }

    void units(const Line& opening) {
        if (opening.words.size() != 1) fail(opening, "UNITS takes no value");
        open_.push_back({"UNITS", opening.number, "UNITS"});
        for (;;) {
            const Line& line = next_line();
            const std::string& key = line.words[0];
            if (key == "DATABASE") {
                const auto values = arguments(line);
                if (values.size() != 2 || values[0] != "MICRONS") fail(line, "DATABASE MICRONS N ; expected");
                if (values[1].empty() || values[1].size() > 9 ||
                    values[1].find_first_not_of("0123456789") != std::string::npos || std::stoll(values[1]) == 0)
                    fail(line, "bad number '" + values[1] + "' for DATABASE MICRONS");
            } else if (key == "END") {
                close(line, "UNITS");
                return;
            } else {
                fail(line, "unknown statement " + key + " in UNITS");
            }
        }
    }

    Macro macro(const Line& opening) {
        if (opening.words.size() != 2) fail(opening, "MACRO takes one name");
        Macro result;
        result.name = opening.words[1];
        open_.push_back({"MACRO " + result.name, opening.number, result.name});
        bool sized = false;
        std::set<std::string> pin_names;
        for (;;) {
            const Line& line = next_line();
            const std::string& key = line.words[0];
            if (key == "CLASS") {
                const auto values = arguments(line);
                if (values.empty()) fail(line, "CLASS takes a value");
                result.macro_class = values[0];
                for (std::size_t i = 1; i < values.size(); ++i) result.macro_class += " " + values[i];
            } else if (key == "ORIGIN") {
                const auto values = arguments(line);
                if (values.size() != 2) fail(line, "ORIGIN takes two numbers");
                if (number(line, values[0]) != 0 || number(line, values[1]) != 0)
                    fail(line, "ORIGIN other than 0 0 is not read");
            } else if (key == "FOREIGN") {
                const auto values = arguments(line);
                if (values.size() != 1 && values.size() != 3) fail(line, "FOREIGN takes a name and an optional point");
                for (std::size_t i = 1; i < values.size(); ++i) number(line, values[i]);
            } else if (key == "SIZE") {
                std::tie(result.width, result.height) = size(line);
                sized = true;
            } else if (key == "SYMMETRY") {
                symmetry(line);
            } else if (key == "SITE") {
                const auto values = arguments(line);
                if (values.size() != 1) fail(line, "SITE takes one name");
                result.site = values[0];
            } else if (key == "PROPERTY") {
                const auto values = arguments(line);
                if (values.empty() || values.size() % 2 != 0) fail(line, "PROPERTY takes names each with a value");
            } else if (key == "PIN") {
                result.pins.push_back(pin(line));
                if (!pin_names.insert(result.pins.back().name).second)
                    fail(line, "PIN " + result.pins.back().name + " appears twice in MACRO " + result.name);
            } else if (key == "OBS") {
                if (line.words.size() != 1) fail(line, "OBS takes no value");
                shapes(line, "OBS of MACRO " + result.name, result.obstructions);
            } else if (key == "END") {
                close(line, result.name);
                break;
            } else {
                fail(line, "unknown statement " + key + " in MACRO " + result.name);
            }
        }
        if (!sized) fail(opening, "MACRO " + result.name + " has no SIZE");
        return result;
    }

    MacroPin pin(const Line& opening) {
        if (opening.words.size() != 2) fail(opening, "PIN takes one name");
        MacroPin result;
        result.name = opening.words[1];
        open_.push_back({"PIN " + result.name, opening.number, result.name});
        bool ported = false;
        for (;;) {
            const Line& line = next_line();
            const std::string& key = line.words[0];
            if (key == "DIRECTION") {
                const auto values = arguments(line);
                const std::string value = values.size() == 1 ? values[0] : "";
                if (value == "INPUT")
                    result.direction = geom::PinDirection::Input;
                else if (value == "OUTPUT")
                    result.direction = geom::PinDirection::Output;
                else if (value == "INOUT")
                    result.direction = geom::PinDirection::Inout;
                else
                    fail(line, "DIRECTION INPUT, OUTPUT or INOUT expected");
            } else if (key == "USE") {
                const auto values = arguments(line);
                const std::string value = values.size() == 1 ? values[0] : "";
                if (value == "SIGNAL")
                    result.use = geom::PinUse::Signal;
                else if (value == "POWER")
                    result.use = geom::PinUse::Power;
                else if (value == "GROUND")
                    result.use = geom::PinUse::Ground;
                else
                    fail(line, "USE SIGNAL, POWER or GROUND expected");
            } else if (key == "SHAPE") {
                if (arguments(line).size() != 1) fail(line, "SHAPE takes one value");
            } else if (key == "NETEXPR") {
                const auto values = arguments(line);
                if (values.size() != 1 || values[0].size() < 2 || values[0][0] != '"')
                    fail(line, "NETEXPR takes one quoted string");
            } else if (key.rfind("ANTENNA", 0) == 0) {
                antenna(line, result.name);
            } else if (key == "PORT") {
                if (line.words.size() != 1) fail(line, "PORT takes no value");
                shapes(line, "PORT of PIN " + result.name, result.shapes);
                ported = true;
            } else if (key == "END") {
                close(line, result.name);
                break;
            } else {
                fail(line, "unknown statement " + key + " in PIN " + result.name);
            }
        }
        if (!ported) fail(opening, "PIN " + result.name + " has no PORT");
        return result;
    }

    // The antenna statements of a pin that the kit's LEF uses; the figures are read and not kept
    void antenna(const Line& line, const std::string& pin) const {
        static const std::set<std::string> layer_optional = {"ANTENNAGATEAREA", "ANTENNADIFFAREA",
                                                             "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALCUTAREA"};
        static const std::set<std::string> layer_required = {"ANTENNAMAXAREACAR", "ANTENNAMAXCUTCAR"};
        const std::string& key = line.words[0];
        if (key != "ANTENNAMODEL" && !layer_optional.count(key) && !layer_required.count(key))
            fail(line, "unknown statement " + key + " in PIN " + pin);
        const auto values = arguments(line);
        if (key == "ANTENNAMODEL") {
            static const std::set<std::string> oxides = {"OXIDE1", "OXIDE2", "OXIDE3", "OXIDE4"};
            if (values.size() != 1 || !oxides.count(values[0])) fail(line, "ANTENNAMODEL OXIDE1 to OXIDE4 expected");
            return;
        }
        const bool layered = values.size() == 3 && values[1] == "LAYER";
        if (!layered && (values.size() != 1 || layer_required.count(key)))
            fail(line, key + " VALUE " + (layer_required.count(key) ? "LAYER NAME" : "[LAYER NAME]") + " ; expected");
        decimal(line, values[0]);
    }

    // LAYER and RECT statements up to a bare END
    void shapes(const Line& opening, const std::string& what, std::vector<Shape>& into) {
        open_.push_back({what, opening.number, ""});
        std::string layer;
        for (;;) {
            const Line& line = next_line();
            const std::string& key = line.words[0];
            if (key == "LAYER") {
                const auto values = arguments(line);
                if (values.size() != 1) fail(line, "LAYER takes one name");
                layer = values[0];
            } else if (key == "RECT") {
                if (layer.empty()) fail(line, "RECT before any LAYER in " + what);
                const auto values = arguments(line);
                if (values.size() != 4) fail(line, "RECT takes four numbers");
                const geom::Coord left = number(line, values[0]), bottom = number(line, values[1]);
                const geom::Coord right = number(line, values[2]), top = number(line, values[3]);
                if (left >= right || bottom >= top) fail(line, "RECT has no area");
                into.push_back({layer, geom::Box(left, bottom, right, top)});
            } else if (key == "END") {
                close(line, "");
                return;
            } else {
                fail(line, "unknown statement " + key + " in " + what);
            }
        }
    }
};

}  // namespace

const MacroPin* Macro::pin(const std::string& pin_name) const {
    for (const auto& candidate : pins)
        if (candidate.name == pin_name) return &candidate;
    return nullptr;
}

std::vector<Macro> parse_lef(const std::string& text, const std::string& source) {
    return Reader(text, source).library();
}

std::vector<Macro> read_lef(const std::string& path) {
    std::error_code error;
    if (!std::filesystem::exists(path, error)) throw LefError("LEF file " + path + " does not exist");
    if (!std::filesystem::is_regular_file(path, error)) throw LefError("LEF file " + path + " is not a regular file");
    std::ifstream stream(path, std::ios::binary);
    std::ostringstream text;
    text << stream.rdbuf();
    if (!stream) throw LefError("LEF file " + path + " cannot be read");
    return parse_lef(text.str(), path);
}

Macro read_macro(const std::string& path, const std::string& name) {
    for (auto& macro : read_lef(path))
        if (macro.name == name) return macro;
    throw LefError("LEF file " + path + " holds no MACRO " + name);
}

}  // namespace amber::lef
