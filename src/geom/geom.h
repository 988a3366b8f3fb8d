#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace amber::geom {

// Integer nanometres; every drawn coordinate sits on the kit's 5 nm grid.
using Coord = std::int64_t;
constexpr Coord kGrid = 5;

class GeometryError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

bool on_grid(Coord value, Coord grid = kGrid);
// Throws GeometryError naming the value when it is off the grid
Coord require_grid(Coord value, const std::string& what, Coord grid = kGrid);

struct Point {
    Coord x = 0;
    Coord y = 0;
    friend bool operator==(const Point& a, const Point& b) { return a.x == b.x && a.y == b.y; }
    friend bool operator!=(const Point& a, const Point& b) { return !(a == b); }
    friend bool operator<(const Point& a, const Point& b) { return a.x != b.x ? a.x < b.x : a.y < b.y; }
};

// The eight orientations, named as in LEF and DEF
enum class Orientation { N, W, S, E, FN, FW, FS, FE };

std::string orientation_name(Orientation orientation);
Orientation orientation_from_name(const std::string& name);

// Rotation or mirror about the origin, then displacement
class Transform {
public:
    Transform() = default;
    Transform(Orientation orientation, Point displacement);
    explicit Transform(Point displacement);

    Point apply(Point p) const;
    Transform inverted() const;
    // (a * b).apply(p) == a.apply(b.apply(p))
    Transform operator*(const Transform& other) const;

    Orientation orientation() const { return orientation_; }
    Point displacement() const { return displacement_; }
    bool swaps_axes() const;
    bool is_mirror() const;

private:
    Orientation orientation_ = Orientation::N;
    Point displacement_;
};

class Box {
public:
    // An empty box holds no point; a box of zero width or height is a line or a point, not empty.
    Box() = default;
    Box(Coord left, Coord bottom, Coord right, Coord top);
    static Box centred(Point centre, Coord width, Coord height);

    bool empty() const { return empty_; }
    Coord left() const { return left_; }
    Coord bottom() const { return bottom_; }
    Coord right() const { return right_; }
    Coord top() const { return top_; }
    Coord width() const { return empty_ ? 0 : right_ - left_; }
    Coord height() const { return empty_ ? 0 : top_ - bottom_; }
    Coord area() const { return width() * height(); }
    Point centre() const { return {(left_ + right_) / 2, (bottom_ + top_) / 2}; }
    bool on_grid(Coord grid = kGrid) const;

    bool contains(Point p) const;            // edges included
    bool contains(const Box& other) const;   // other wholly inside, edges may coincide, never with an empty box
    bool overlaps(const Box& other) const;   // common area greater than zero
    bool touches(const Box& other) const;    // at least one common point

    Box& move(Coord dx, Coord dy);
    Box moved(Coord dx, Coord dy) const;
    Box& enlarge(Coord dx, Coord dy);        // negative shrinks; a box shrunk past zero becomes empty
    Box enlarged(Coord dx, Coord dy) const;
    Box& transform(const Transform& t);
    Box transformed(const Transform& t) const;
    Box& join(const Box& other);              // smallest box holding both
    Box joined(const Box& other) const;
    Box intersection(const Box& other) const; // empty unless they touch

    // Gap between two disjoint boxes along x and y (zero where they overlap in that axis)
    static Coord gap_x(const Box& a, const Box& b);
    static Coord gap_y(const Box& a, const Box& b);

    friend bool operator==(const Box& a, const Box& b);
    friend bool operator!=(const Box& a, const Box& b) { return !(a == b); }

private:
    bool empty_ = true;
    Coord left_ = 0, bottom_ = 0, right_ = 0, top_ = 0;
};

// Simple rectilinear polygon without holes, points counter-clockwise from the lowest of the leftmost points,
// no repeated or collinear points
class Polygon {
public:
    Polygon() = default;
    explicit Polygon(const Box& box);
    // Throws GeometryError for fewer than four points, a non-rectilinear edge, off-grid points or zero area
    explicit Polygon(std::vector<Point> points);

    const std::vector<Point>& points() const { return points_; }
    bool empty() const { return points_.empty(); }
    Box bbox() const;
    Coord area() const;
    bool is_box() const;
    bool contains(Point p) const;  // edges included

    Polygon& move(Coord dx, Coord dy);
    Polygon moved(Coord dx, Coord dy) const;
    Polygon& transform(const Transform& t);
    Polygon transformed(const Transform& t) const;

    friend bool operator==(const Polygon& a, const Polygon& b);

private:
    std::vector<Point> points_;
};

// A set of shapes on one layer, with the boolean and sizing operations.
// Results are merged: disjoint polygons, touching shapes joined.
class Region {
public:
    Region() = default;
    explicit Region(const Box& box);
    explicit Region(const Polygon& polygon);
    explicit Region(const std::vector<Box>& boxes);

    // An empty or zero-area box is ignored, an off-grid box throws
    void insert(const Box& box);
    void insert(const Polygon& polygon);
    void insert(const Region& region);

    bool empty() const;
    Coord area() const;        // area of the union
    Box bbox() const;
    std::size_t raw_count() const { return polygons_.size(); }
    const std::vector<Polygon>& raw() const { return polygons_; }

    Region merged() const;
    // Merged, sorted by first point. Shapes meeting only at a corner stay separate polygons.
    // A piece with a hole is cut by a vertical line at the left edge of each hole, so its parts touch along the cut.
    std::vector<Polygon> polygons() const;
    // Merged area cut into disjoint boxes. Maximal runs along x are joined upwards where they match,
    // and the boxes are sorted by bottom, then left.
    std::vector<Box> boxes() const;

    Region operator|(const Region& other) const;
    Region operator&(const Region& other) const;
    Region operator-(const Region& other) const;
    Region operator^(const Region& other) const;
    // Grow (positive) or shrink (negative) every edge outwards by d, corners square.
    // Sizing acts along x first, then along y, which matters only when dx and dy differ in sign.
    Region sized(Coord d) const;
    Region sized(Coord dx, Coord dy) const;

    bool covers(const Box& box) const;       // box wholly inside the union
    bool overlaps(const Box& box) const;     // common area greater than zero
    bool touches(const Box& box) const;      // a common point
    Region transformed(const Transform& t) const;
    Region moved(Coord dx, Coord dy) const;

private:
    std::vector<Polygon> polygons_;
};

}  // namespace amber::geom
