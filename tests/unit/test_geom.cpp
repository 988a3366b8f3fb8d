#include <catch2/catch_test_macros.hpp>

#include <functional>
#include <string>
#include <vector>

#include "geom/geom.h"

using namespace amber::geom;

namespace {

const std::vector<Orientation> kAllOrientations = {Orientation::N,  Orientation::W,  Orientation::S,  Orientation::E,
                                                   Orientation::FN, Orientation::FW, Orientation::FS, Orientation::FE};

// The message of the GeometryError thrown, or an empty string
std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const GeometryError& error) {
        return error.what();
    }
    return {};
}

bool mentions(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

bool same_area(const Region& a, const Region& b) { return (a ^ b).empty(); }

Region region_of(const std::vector<Polygon>& polygons) {
    Region result;
    for (const Polygon& polygon : polygons) result.insert(polygon);
    return result;
}

// An L of area 400 with its notch at the upper right
Polygon l_shape() { return Polygon({{0, 0}, {20, 0}, {20, 10}, {10, 10}, {10, 30}, {0, 30}}); }

}  // namespace

TEST_CASE("geom: grid checks name the value and what it is", "[geom]") {
    CHECK(on_grid(-15));
    CHECK_FALSE(on_grid(7));
    CHECK(require_grid(120, "metal width") == 120);
    const std::string message = error_of([] { require_grid(123, "metal width"); });
    CHECK(mentions(message, "metal width"));
    CHECK(mentions(message, "123"));
    CHECK(mentions(error_of([] { require_grid(-3, "offset"); }), "-3"));
}

TEST_CASE("geom: an empty box differs from a zero-area box", "[geom]") {
    const Box empty;
    const Box line(0, 0, 0, 50);
    CHECK(empty.empty());
    CHECK_FALSE(line.empty());
    CHECK(line.area() == 0);
    CHECK(empty != line);
    CHECK(line.contains(Point{0, 25}));
    CHECK_FALSE(empty.contains(Point{0, 0}));
    CHECK(Box(0, 0, 10, 10).touches(line));
    CHECK_FALSE(empty.touches(line));
}

TEST_CASE("geom: an inverted box is refused", "[geom]") {
    CHECK(mentions(error_of([] { Box(10, 0, 5, 5); }), "inverted"));
    CHECK(mentions(error_of([] { Box(0, 10, 5, 5); }), "inverted"));
    CHECK(mentions(error_of([] { Box::centred({0, 0}, -10, 10); }), "inverted"));
}

TEST_CASE("geom: touching is distinct from overlapping", "[geom]") {
    const Box a(0, 0, 10, 10);
    CHECK(a.touches(Box(10, 0, 20, 10)));  // common edge
    CHECK_FALSE(a.overlaps(Box(10, 0, 20, 10)));
    CHECK(a.touches(Box(10, 10, 20, 20)));  // common corner
    CHECK_FALSE(a.overlaps(Box(10, 10, 20, 20)));
    CHECK(a.overlaps(Box(5, 5, 15, 15)));
    CHECK(a.overlaps(Box(2, 2, 4, 4)));
    CHECK_FALSE(a.touches(Box(15, 0, 20, 10)));
    CHECK(a.intersection(Box(10, 0, 20, 10)) == Box(10, 0, 10, 10));
    CHECK(a.intersection(Box(15, 0, 20, 10)).empty());
}

TEST_CASE("geom: box containment, joining and enlarging", "[geom]") {
    const Box a(0, 0, 10, 10);
    CHECK(a.contains(Box(0, 0, 10, 5)));
    CHECK_FALSE(a.contains(Box(0, 0, 15, 5)));
    CHECK_FALSE(a.contains(Box()));
    CHECK(a.joined(Box()) == a);
    CHECK(Box().joined(a) == a);
    CHECK(a.joined(Box(20, 20, 30, 30)) == Box(0, 0, 30, 30));
    CHECK(a.enlarged(5, 0) == Box(-5, 0, 15, 10));
    CHECK(a.enlarged(-5, 0) == Box(5, 0, 5, 10));
    CHECK(a.enlarged(-10, 0).empty());
    CHECK(Box().enlarged(5, 5).empty());
    CHECK(a.moved(5, -5) == Box(5, -5, 15, 5));
    CHECK(Box::centred({0, 0}, 20, 10) == Box(-10, -5, 10, 5));
}

TEST_CASE("geom: gaps between boxes in both orders", "[geom]") {
    const Box a(0, 0, 10, 10);
    const Box b(40, 5, 50, 30);
    CHECK(Box::gap_x(a, b) == 30);
    CHECK(Box::gap_x(b, a) == 30);
    CHECK(Box::gap_y(a, b) == 0);
    CHECK(Box::gap_y(a, Box(0, 25, 5, 30)) == 15);
    CHECK(Box::gap_y(Box(0, 25, 5, 30), a) == 15);
    CHECK(mentions(error_of([&] { Box::gap_x(a, Box()); }), "empty"));
}

TEST_CASE("geom: orientation names", "[geom]") {
    for (Orientation orientation : kAllOrientations)
        CHECK(orientation_from_name(orientation_name(orientation)) == orientation);
    CHECK(orientation_name(Orientation::FW) == "FW");
    CHECK(mentions(error_of([] { orientation_from_name("R90"); }), "R90"));
    CHECK(mentions(error_of([] { orientation_from_name(""); }), "unknown orientation"));
}

TEST_CASE("geom: where the point (1, 2) goes under each orientation", "[geom]") {
    const std::vector<std::pair<Orientation, Point>> table = {
        {Orientation::N, {1, 2}},   {Orientation::W, {-2, 1}},  {Orientation::S, {-1, -2}},
        {Orientation::E, {2, -1}},  {Orientation::FN, {-1, 2}}, {Orientation::FW, {-2, -1}},
        {Orientation::FS, {1, -2}}, {Orientation::FE, {2, 1}}};
    for (const auto& [orientation, expected] : table) {
        INFO(orientation_name(orientation));
        CHECK(Transform(orientation, {0, 0}).apply({1, 2}) == expected);
        CHECK(Transform(orientation, {100, 200}).apply({1, 2}) == Point{expected.x + 100, expected.y + 200});
    }
}

TEST_CASE("geom: mirrors and axis swaps", "[geom]") {
    CHECK(Transform(Orientation::W, {}).swaps_axes());
    CHECK(Transform(Orientation::FE, {}).swaps_axes());
    CHECK_FALSE(Transform(Orientation::FS, {}).swaps_axes());
    CHECK(Transform(Orientation::FN, {}).is_mirror());
    CHECK(Transform(Orientation::FW, {}).is_mirror());
    CHECK_FALSE(Transform(Orientation::S, {}).is_mirror());
    CHECK(Transform(Point{5, 10}).orientation() == Orientation::N);
}

TEST_CASE("geom: every transform composed with its inverse is the identity", "[geom]") {
    for (Orientation orientation : kAllOrientations) {
        INFO(orientation_name(orientation));
        const Transform t(orientation, {35, -70});
        for (const Transform& identity : {t * t.inverted(), t.inverted() * t}) {
            CHECK(identity.orientation() == Orientation::N);
            CHECK(identity.displacement() == Point{0, 0});
        }
    }
}

TEST_CASE("geom: composition applies the right-hand transform first", "[geom]") {
    const Point p{3, 7};
    for (Orientation first : kAllOrientations)
        for (Orientation second : kAllOrientations) {
            const Transform a(first, {10, 20});
            const Transform b(second, {-5, 15});
            CHECK((a * b).apply(p) == a.apply(b.apply(p)));
        }
}

TEST_CASE("geom: boxes under all eight orientations", "[geom]") {
    const Box box(5, 10, 15, 30);
    const std::vector<std::pair<Orientation, Box>> table = {
        {Orientation::N, Box(5, 10, 15, 30)},     {Orientation::W, Box(-30, 5, -10, 15)},
        {Orientation::S, Box(-15, -30, -5, -10)}, {Orientation::E, Box(10, -15, 30, -5)},
        {Orientation::FN, Box(-15, 10, -5, 30)},  {Orientation::FW, Box(-30, -15, -10, -5)},
        {Orientation::FS, Box(5, -30, 15, -10)},  {Orientation::FE, Box(10, 5, 30, 15)}};
    for (const auto& [orientation, expected] : table) {
        INFO(orientation_name(orientation));
        CHECK(box.transformed(Transform(orientation, {0, 0})) == expected);
        CHECK(box.transformed(Transform(orientation, {100, 0})) == expected.moved(100, 0));
    }
    CHECK(Box().transformed(Transform(Orientation::W, {5, 5})).empty());
}

TEST_CASE("geom: polygons under all eight orientations", "[geom]") {
    const Polygon l = l_shape();
    for (Orientation orientation : kAllOrientations) {
        INFO(orientation_name(orientation));
        const Transform t(orientation, {50, -100});
        std::vector<Point> mapped;
        for (const Point& p : l.points()) mapped.push_back(t.apply(p));
        const Polygon turned = l.transformed(t);
        CHECK(turned == Polygon(mapped));
        CHECK(turned.area() == 400);
        CHECK(turned.bbox() == l.bbox().transformed(t));
        CHECK(turned.contains(t.apply({5, 25})));
        CHECK_FALSE(turned.contains(t.apply({15, 20})));
    }
    const Polygon west = l.transformed(Transform(Orientation::W, {0, 0}));
    CHECK(west.points() == std::vector<Point>{{-30, 0}, {0, 0}, {0, 20}, {-10, 20}, {-10, 10}, {-30, 10}});
    CHECK(mentions(error_of([&] { l.transformed(Transform(Orientation::N, {3, 0})); }), "displacement x 3 nm"));
}

TEST_CASE("geom: polygon construction refuses bad input", "[geom]") {
    CHECK(mentions(error_of([] { Polygon({{0, 0}, {10, 0}, {10, 10}}); }), "fewer than four"));
    CHECK(mentions(error_of([] { Polygon({{0, 0}, {10, 0}, {10, 12}, {0, 12}}); }), "(10, 12)"));
    CHECK(mentions(error_of([] { Polygon({{0, 0}, {10, 0}, {20, 10}, {0, 10}}); }), "not rectilinear"));
    CHECK(mentions(error_of([] { Polygon({{0, 0}, {10, 0}, {20, 0}, {5, 0}}); }), "zero area"));
    CHECK(mentions(error_of([] { Polygon(Box(0, 0, 0, 10)); }), "zero area"));
    CHECK(mentions(error_of([] { Polygon{Box()}; }), "empty"));
    CHECK(mentions(error_of([] { Polygon(Box(0, 0, 12, 10)); }), "12"));
    // Two squares joined at a corner, traced as one outline
    CHECK(mentions(error_of([] {
                       Polygon({{0, 0}, {10, 0}, {10, 10}, {20, 10}, {20, 20}, {10, 20}, {10, 10}, {0, 10}});
                   }),
                   "touches itself"));
}

TEST_CASE("geom: polygon construction normalises the outline", "[geom]") {
    // Clockwise, starting mid-edge, with a repeated point and a collinear point
    const Polygon square({{0, 10}, {0, 20}, {20, 20}, {20, 20}, {20, 0}, {10, 0}, {0, 0}});
    CHECK(square.points() == std::vector<Point>{{0, 0}, {20, 0}, {20, 20}, {0, 20}});
    CHECK(square == Polygon(Box(0, 0, 20, 20)));
    CHECK(square.is_box());
    CHECK(square.area() == 400);
    CHECK(l_shape() == Polygon({{10, 10}, {10, 30}, {0, 30}, {0, 0}, {20, 0}, {20, 10}}));
    CHECK_FALSE(l_shape().is_box());
}

TEST_CASE("geom: polygon contains its edges and not its notch", "[geom]") {
    const Polygon l = l_shape();
    CHECK(l.contains({5, 5}));
    CHECK(l.contains({10, 20}));
    CHECK(l.contains({20, 0}));
    CHECK_FALSE(l.contains({15, 20}));
    CHECK_FALSE(l.contains({25, 5}));
    CHECK(l.moved(10, 0).contains({25, 5}));
}

TEST_CASE("geom: union of touching boxes merges into one polygon", "[geom]") {
    const Region a(Box(0, 0, 10, 10));
    const Region b(Box(10, 0, 20, 10));
    const Region joined = a | b;
    CHECK(joined.polygons() == std::vector<Polygon>{Polygon(Box(0, 0, 20, 10))});
    CHECK(joined.area() == 200);
    CHECK((a & b).empty());
    CHECK(a.touches(Box(10, 0, 20, 10)));
    CHECK_FALSE(a.overlaps(Box(10, 0, 20, 10)));
}

TEST_CASE("geom: boxes meeting only at a corner stay separate polygons", "[geom]") {
    const Region region(std::vector<Box>{Box(0, 0, 10, 10), Box(10, 10, 20, 20)});
    const auto polygons = region.polygons();
    REQUIRE(polygons.size() == 2);
    CHECK(polygons[0] == Polygon(Box(0, 0, 10, 10)));
    CHECK(polygons[1] == Polygon(Box(10, 10, 20, 20)));
}

TEST_CASE("geom: overlapping, nested and disjoint boxes", "[geom]") {
    const Region a(Box(0, 0, 20, 20));
    const Region overlapping(Box(10, 10, 30, 30));
    CHECK((a | overlapping).area() == 700);
    CHECK((a & overlapping).polygons() == std::vector<Polygon>{Polygon(Box(10, 10, 20, 20))});
    CHECK((a - overlapping).area() == 300);
    CHECK((a ^ overlapping).area() == 600);

    const Region nested(Box(5, 5, 10, 10));
    CHECK((a | nested).polygons() == a.polygons());
    CHECK((a & nested).polygons() == nested.polygons());
    CHECK((nested - a).empty());

    const Region disjoint(Box(50, 0, 60, 10));
    CHECK((a | disjoint).polygons().size() == 2);
    CHECK((a & disjoint).empty());
    CHECK(same_area(a - disjoint, a));
}

TEST_CASE("geom: zero-area boxes are ignored and off-grid boxes refused", "[geom]") {
    Region region;
    region.insert(Box(0, 0, 0, 50));
    region.insert(Box(0, 0, 50, 0));
    region.insert(Box());
    CHECK(region.empty());
    CHECK(region.bbox().empty());
    CHECK(mentions(error_of([] { Region(Box(0, 0, 13, 10)); }), "13"));
    CHECK(mentions(error_of([] { Region(Box(0, 0, 10, 10)).moved(2, 0); }), "move along x 2 nm"));
    CHECK(mentions(error_of([] { Region(Box(0, 0, 10, 10)).sized(7); }), "sizing along x 7 nm"));
}

TEST_CASE("geom: xor of identical regions is empty", "[geom]") {
    const Region a(std::vector<Box>{Box(0, 0, 20, 10), Box(10, 0, 20, 40)});
    CHECK((a ^ a).empty());
    CHECK((a ^ a.merged()).empty());
}

TEST_CASE("geom: difference that splits a box in two", "[geom]") {
    const Region bar(Box(0, 0, 100, 20));
    const Region cut(Box(40, -10, 60, 30));
    const auto pieces = (bar - cut).polygons();
    CHECK(pieces == std::vector<Polygon>{Polygon(Box(0, 0, 40, 20)), Polygon(Box(60, 0, 100, 20))});
}

TEST_CASE("geom: a ring is cut into hole-free polygons", "[geom]") {
    const Region ring = Region(Box(0, 0, 30, 30)) - Region(Box(10, 10, 20, 20));
    CHECK(ring.area() == 800);
    // Cut at the left edge of the hole
    const auto pieces = ring.polygons();
    REQUIRE(pieces.size() == 2);
    CHECK(pieces[0] == Polygon(Box(0, 0, 10, 30)));
    CHECK(pieces[1] == Polygon({{10, 0}, {30, 0}, {30, 30}, {10, 30}, {10, 20}, {20, 20}, {20, 10}, {10, 10}}));
    CHECK(same_area(region_of(pieces), ring));
    CHECK(ring.boxes() == std::vector<Box>{Box(0, 0, 30, 10), Box(0, 10, 10, 20), Box(20, 10, 30, 20),
                                           Box(0, 20, 30, 30)});
    CHECK_FALSE(ring.overlaps(Box(12, 12, 18, 18)));
    CHECK_FALSE(ring.covers(Box(5, 5, 25, 25)));
}

TEST_CASE("geom: a hole closed only at a corner is cut as well", "[geom]") {
    // The hole at (10, 10)-(20, 20) meets the outside at the point (20, 20)
    const Region region(std::vector<Box>{Box(0, 0, 10, 30), Box(10, 0, 30, 10), Box(20, 10, 30, 20),
                                         Box(10, 20, 20, 30)});
    const auto pieces = region.polygons();
    CHECK(pieces.size() == 3);
    CHECK(same_area(region_of(pieces), region));
    CHECK(region.area() == 700);
}

TEST_CASE("geom: two bars 40 nm apart merge when sized by 20 and not by 15", "[geom]") {
    const Region pair(std::vector<Box>{Box(0, 0, 100, 100), Box(140, 0, 240, 100)});
    CHECK(pair.sized(20).polygons() == std::vector<Polygon>{Polygon(Box(-20, -20, 260, 120))});
    CHECK(pair.sized(15).polygons().size() == 2);
    CHECK(pair.sized(20, 0).polygons().size() == 1);
    CHECK(pair.sized(0, 20).polygons().size() == 2);
}

TEST_CASE("geom: shrinking deletes a bar of twice the step and keeps a wider one", "[geom]") {
    const Region bar(Box(0, 0, 100, 1000));
    CHECK(bar.sized(-50).empty());
    CHECK(bar.sized(-45).polygons() == std::vector<Polygon>{Polygon(Box(45, 45, 55, 955))});
    CHECK(bar.sized(-50, 0).empty());
    CHECK(bar.sized(0, -50).area() == 100 * 900);
}

TEST_CASE("geom: shrinking removes a narrow tail and keeps the body", "[geom]") {
    const Region flag(std::vector<Box>{Box(0, 0, 400, 400), Box(400, 150, 1000, 250)});
    CHECK(flag.sized(-50).polygons() == std::vector<Polygon>{Polygon(Box(50, 50, 350, 350))});
}

TEST_CASE("geom: growing an L gives square corners", "[geom]") {
    const Region grown = Region(l_shape()).sized(5);
    CHECK(grown.bbox() == Box(-5, -5, 25, 35));
    // The notch corner at (10, 10) moves to (15, 15), the outer corners stay square
    CHECK(grown.area() == 30 * 40 - 10 * 20);
    CHECK(grown.sized(-5).polygons() == std::vector<Polygon>{l_shape()});
}

TEST_CASE("geom: covers, overlaps and touches a box", "[geom]") {
    const Region region(std::vector<Box>{Box(0, 0, 20, 10), Box(20, 0, 40, 10)});
    CHECK(region.covers(Box(10, 0, 30, 10)));
    CHECK_FALSE(region.covers(Box(10, 0, 30, 15)));
    CHECK(region.covers(Box(5, 10, 35, 10)));  // along the top edge
    CHECK_FALSE(region.covers(Box(5, 10, 45, 10)));
    CHECK(region.covers(Box(40, 10, 40, 10)));  // a corner point
    CHECK_FALSE(region.covers(Box()));
    CHECK(region.overlaps(Box(35, 5, 50, 20)));
    CHECK_FALSE(region.overlaps(Box(40, 0, 50, 10)));
    CHECK(region.touches(Box(40, 10, 50, 20)));
    CHECK_FALSE(region.touches(Box(45, 0, 50, 10)));
}

TEST_CASE("geom: area, bounding box and boxes of overlapping shapes", "[geom]") {
    Region region;
    region.insert(Box(0, 0, 20, 20));
    region.insert(Box(10, 10, 30, 30));
    region.insert(l_shape().moved(100, 0));
    CHECK(region.raw_count() == 3);
    CHECK(region.area() == 700 + 400);
    CHECK(region.bbox() == Box(0, 0, 120, 30));
    CHECK(region.boxes() == std::vector<Box>{Box(0, 0, 20, 10), Box(100, 0, 120, 10), Box(0, 10, 30, 20),
                                             Box(100, 10, 110, 30), Box(10, 20, 30, 30)});
    CHECK(region.merged().raw_count() == 2);
}

TEST_CASE("geom: regions move and transform with their shapes", "[geom]") {
    const Region region(l_shape());
    CHECK(same_area(region.moved(10, 20), Region(l_shape().moved(10, 20))));
    const Transform t(Orientation::FE, {0, 5});
    CHECK(same_area(region.transformed(t), Region(l_shape().transformed(t))));
    CHECK(region.transformed(t).bbox() == l_shape().bbox().transformed(t));
}
