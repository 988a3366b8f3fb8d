#include <catch2/catch_test_macros.hpp>

#include "support.h"

#include <sstream>
#include <string>
#include <vector>

#include "lef/lef_writer.h"
#include "tech/layers.h"

using amber::lef::LefError;
using amber::lef::Site;
using namespace amber::geom;
namespace layers = amber::tech::layers;

namespace {

template <typename Action>
std::string failure(Action action) { return amber::testing::message_of<LefError>(action); }

using amber::testing::mentions;

Site core_site() { return Site{"CoreSite", 480, 3360}; }

Coord nanometres(const std::string& microns) {
    const auto point = microns.find('.');
    REQUIRE(point != std::string::npos);
    REQUIRE(microns.size() - point == 4);
    const bool negative = microns[0] == '-';
    const Coord whole = std::stoll(microns.substr(negative ? 1 : 0, point - (negative ? 1 : 0)));
    const Coord value = whole * 1000 + std::stoll(microns.substr(point + 1));
    return negative ? -value : value;
}

// RECTs by section: "PIN name", "OBS Metal1" or "OBS Metal2"
std::vector<std::pair<std::string, Box>> rects(const std::string& text) {
    std::vector<std::pair<std::string, Box>> found;
    std::istringstream lines(text);
    std::string line, pin, layer;
    bool in_obstruction = false;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string keyword;
        words >> keyword;
        if (keyword == "PIN") {
            words >> pin;
            in_obstruction = false;
        } else if (keyword == "OBS") {
            in_obstruction = true;
        } else if (keyword == "LAYER") {
            words >> layer;
        } else if (keyword == "RECT") {
            std::string left, bottom, right, top;
            words >> left >> bottom >> right >> top;
            const Box box(nanometres(left), nanometres(bottom), nanometres(right), nanometres(top));
            found.emplace_back(in_obstruction ? "OBS " + layer : "PIN " + pin, box);
        }
    }
    return found;
}

Region section_region(const std::string& text, const std::string& section) {
    Region region;
    for (const auto& [name, box] : rects(text))
        if (name == section) region.insert(box);
    return region;
}

// Metal1 column with pin A on its lower half, a Metal1 strap apart from it, rails for VDD and VSS
CellLayout small_cell() {
    CellLayout cell;
    cell.name = "probe_inv";
    cell.outline = Box(0, 0, 960, 3360);
    cell.add(layers::Metal1, Box(100, 1000, 300, 2000));
    cell.add(layers::Metal1, Box(500, 1000, 700, 2000));
    cell.add(layers::Metal1, Box(0, 3050, 960, 3670));
    cell.add(layers::Metal1, Box(0, -310, 960, 310));
    cell.pins.push_back({"A", PinDirection::Input, PinUse::Signal, {Box(100, 1000, 300, 1500)}});
    cell.pins.push_back({"VDD", PinDirection::Inout, PinUse::Power, {Box(0, 3050, 960, 3670)}});
    cell.pins.push_back({"VSS", PinDirection::Inout, PinUse::Ground, {Box(0, -310, 960, 310)}});
    return cell;
}

}  // namespace

TEST_CASE("lef: nanometres print as micrometres with three decimals", "[lef]") {
    CHECK(amber::lef::microns(480) == "0.480");
    CHECK(amber::lef::microns(3360) == "3.360");
    CHECK(amber::lef::microns(0) == "0.000");
    CHECK(amber::lef::microns(5) == "0.005");
    CHECK(amber::lef::microns(-310) == "-0.310");
    CHECK(amber::lef::microns(-1250) == "-1.250");
    CHECK(amber::lef::microns(12345678) == "12345.678");
}

TEST_CASE("lef: header and site text", "[lef]") {
    CHECK(amber::lef::header() ==
          "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n");
    CHECK(amber::lef::site_text(core_site()) ==
          "SITE CoreSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 3.360 ;\nEND CoreSite\n");
    CHECK(mentions(failure([] { amber::lef::site_text(Site{"", 480, 3360}); }), "name"));
    CHECK(mentions(failure([] { amber::lef::site_text(Site{"CoreSite", 0, 3360}); }), "CoreSite"));
}

TEST_CASE("lef: macro header lines", "[lef]") {
    const auto text = amber::lef::macro_text(small_cell(), core_site(), "CORE WELLTAP");
    CHECK(text.rfind("MACRO probe_inv\n  CLASS CORE WELLTAP ;\n  ORIGIN 0 0 ;\n  FOREIGN probe_inv 0 0 ;\n"
                     "  SIZE 0.960 BY 3.360 ;\n  SYMMETRY X Y ;\n  SITE CoreSite ;\n",
                     0) == 0);
    CHECK(text.substr(text.size() - 14) == "END probe_inv\n");
}

TEST_CASE("lef: pins carry their rectangles and OBS the other Metal1", "[lef]") {
    const auto text = amber::lef::macro_text(small_cell(), core_site(), "CORE");

    CHECK(mentions(text, "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n"
                      "        RECT 0.100 1.000 0.300 1.500 ;\n    END\n  END A\n"));
    CHECK(mentions(text, "  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;\n"));
    CHECK(mentions(text, "        RECT 0.000 -0.310 0.960 0.310 ;\n"));
    CHECK(mentions(text, "    USE GROUND ;\n    SHAPE ABUTMENT ;\n"));

    const Region obstruction = section_region(text, "OBS Metal1");
    Region expected;
    expected.insert(Box(100, 1500, 300, 2000));
    expected.insert(Box(500, 1000, 700, 2000));
    CHECK((obstruction ^ expected).empty());
    CHECK_FALSE(obstruction.overlaps(Box(100, 1000, 300, 1500)));
    CHECK_FALSE(obstruction.overlaps(Box(0, 3050, 960, 3670)));
    CHECK(section_region(text, "OBS Metal2").empty());
    CHECK_FALSE(mentions(text, "LAYER Metal2"));
}

TEST_CASE("lef: pin order follows the cell", "[lef]") {
    CellLayout cell = small_cell();
    cell.add(layers::Metal1, Box(500, 2100, 700, 2600));
    cell.pins.insert(cell.pins.begin(), {"Z", PinDirection::Output, PinUse::Signal, {Box(500, 2100, 700, 2600)}});
    const auto text = amber::lef::macro_text(cell, core_site(), "CORE");
    const auto z = text.find("PIN Z\n");
    const auto a = text.find("PIN A\n");
    const auto vdd = text.find("PIN VDD\n");
    const auto vss = text.find("PIN VSS\n");
    REQUIRE(z != std::string::npos);
    REQUIRE(a != std::string::npos);
    REQUIRE(vdd != std::string::npos);
    REQUIRE(vss != std::string::npos);
    CHECK(z < a);
    CHECK(a < vdd);
    CHECK(vdd < vss);
    CHECK(mentions(text, "  PIN Z\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    PORT\n"));
}

TEST_CASE("lef: a pin of several rectangles lists each", "[lef]") {
    CellLayout cell = small_cell();
    cell.pins[0].shapes.push_back(Box(500, 1000, 700, 2000));
    const auto text = amber::lef::macro_text(cell, core_site(), "CORE");
    const Region pin = section_region(text, "PIN A");
    CHECK(pin.area() == 200 * 500 + 200 * 1000);
    const Region obstruction = section_region(text, "OBS Metal1");
    CHECK((obstruction ^ Region(Box(100, 1500, 300, 2000))).empty());
}

TEST_CASE("lef: a cell whose Metal1 is all pins has no OBS", "[lef]") {
    CellLayout cell = small_cell();
    cell.shapes.at(layers::Metal1) = {Polygon(Box(100, 1000, 300, 1500)), Polygon(Box(0, 3050, 960, 3670)),
                                      Polygon(Box(0, -310, 960, 310))};
    const auto text = amber::lef::macro_text(cell, core_site(), "CORE SPACER");
    CHECK_FALSE(mentions(text, "OBS"));
    CHECK(rects(text).size() == 3);
}

TEST_CASE("lef: Metal2 shapes are obstructions", "[lef]") {
    CellLayout cell = small_cell();
    cell.shapes.at(layers::Metal1) = {Polygon(Box(100, 1000, 300, 1500)), Polygon(Box(0, 3050, 960, 3670)),
                                      Polygon(Box(0, -310, 960, 310))};
    cell.add(layers::Metal2, Box(200, 800, 400, 2400));
    const auto text = amber::lef::macro_text(cell, core_site(), "CORE");
    CHECK(mentions(text, "  OBS\n    LAYER Metal2 ;\n      RECT 0.200 0.800 0.400 2.400 ;\n  END\n"));
    CHECK(section_region(text, "OBS Metal1").empty());
}

TEST_CASE("lef: equal cells give equal text", "[lef]") {
    CHECK(amber::lef::macro_text(small_cell(), core_site(), "CORE") ==
          amber::lef::macro_text(small_cell(), core_site(), "CORE"));
}

TEST_CASE("lef: an outline off the origin or not on whole sites fails", "[lef]") {
    CellLayout shifted = small_cell();
    shifted.outline = Box(5, 0, 965, 3360);
    CHECK(mentions(failure([&] { amber::lef::macro_text(shifted, core_site(), "CORE"); }), "origin"));

    CellLayout wide = small_cell();
    wide.outline = Box(0, 0, 965, 3360);
    const auto message = failure([&] { amber::lef::macro_text(wide, core_site(), "CORE"); });
    CHECK(mentions(message, "probe_inv"));
    CHECK(mentions(message, "0.965"));

    CellLayout tall = small_cell();
    tall.outline = Box(0, 0, 960, 3365);
    CHECK(mentions(failure([&] { amber::lef::macro_text(tall, core_site(), "CORE"); }), "3.365"));

    CellLayout no_outline = small_cell();
    no_outline.outline = Box();
    CHECK(mentions(failure([&] { amber::lef::macro_text(no_outline, core_site(), "CORE"); }), "no outline"));
}

TEST_CASE("lef: a pin past its Metal1, without shapes, or named twice fails", "[lef]") {
    CellLayout past = small_cell();
    past.pins[0].shapes = {Box(100, 995, 300, 1500)};
    const auto message = failure([&] { amber::lef::macro_text(past, core_site(), "CORE"); });
    CHECK(mentions(message, "pin A"));
    CHECK(mentions(message, "0.995"));

    CellLayout bare = small_cell();
    bare.pins[0].shapes.clear();
    CHECK(mentions(failure([&] { amber::lef::macro_text(bare, core_site(), "CORE"); }), "pin A has no shape"));

    CellLayout twice = small_cell();
    twice.pins.push_back(twice.pins[0]);
    CHECK(mentions(failure([&] { amber::lef::macro_text(twice, core_site(), "CORE"); }), "pin A appears twice"));

    CHECK(mentions(failure([] { amber::lef::macro_text(small_cell(), core_site(), ""); }), "macro class"));
}
