#include "geom/geom.h"

#include <algorithm>
#include <array>
#include <cstddef>

namespace amber::geom {

namespace {

std::string format_point(Point p) {
    return "(" + std::to_string(p.x) + ", " + std::to_string(p.y) + ")";
}

// x' = xx * x + xy * y, y' = yx * x + yy * y
struct Matrix {
    Coord xx, xy, yx, yy;
    friend bool operator==(const Matrix& a, const Matrix& b) {
        return a.xx == b.xx && a.xy == b.xy && a.yx == b.yx && a.yy == b.yy;
    }
};

// Indexed by Orientation
constexpr std::array<Matrix, 8> kMatrices = {{
    {1, 0, 0, 1},    // N
    {0, -1, 1, 0},   // W
    {-1, 0, 0, -1},  // S
    {0, 1, -1, 0},   // E
    {-1, 0, 0, 1},   // FN
    {0, -1, -1, 0},  // FW
    {1, 0, 0, -1},   // FS
    {0, 1, 1, 0},    // FE
}};

constexpr std::array<const char*, 8> kOrientationNames = {"N", "W", "S", "E", "FN", "FW", "FS", "FE"};

std::size_t index_of(Orientation orientation) { return static_cast<std::size_t>(orientation); }

Matrix matrix_of(Orientation orientation) { return kMatrices[index_of(orientation)]; }

Orientation orientation_of(const Matrix& matrix) {
    for (std::size_t i = 0; i < kMatrices.size(); ++i)
        if (kMatrices[i] == matrix) return static_cast<Orientation>(i);
    throw GeometryError("matrix is not one of the eight orientations");
}

Point multiply(const Matrix& m, Point p) { return {m.xx * p.x + m.xy * p.y, m.yx * p.x + m.yy * p.y}; }

Matrix multiply(const Matrix& a, const Matrix& b) {
    return {a.xx * b.xx + a.xy * b.yx, a.xx * b.xy + a.xy * b.yy,
            a.yx * b.xx + a.yy * b.yx, a.yx * b.xy + a.yy * b.yy};
}

// The eight matrices are orthogonal, so the transpose is the inverse
Matrix transposed(const Matrix& m) { return {m.xx, m.yx, m.xy, m.yy}; }

Coord doubled_signed_area(const std::vector<Point>& points) {
    Coord sum = 0;
    for (std::size_t i = 0; i < points.size(); ++i) {
        const Point& a = points[i];
        const Point& b = points[(i + 1) % points.size()];
        sum += a.x * b.y - b.x * a.y;
    }
    return sum;
}

bool collinear(Point a, Point b, Point c) { return (a.x == b.x && b.x == c.x) || (a.y == b.y && b.y == c.y); }

// Drops repeated points and points in the middle of a straight run, spikes included
void remove_redundant_points(std::vector<Point>& points) {
    bool removed = true;
    while (removed && points.size() >= 3) {
        removed = false;
        for (std::size_t i = 0; i < points.size() && points.size() >= 3;) {
            const std::size_t n = points.size();
            const Point previous = points[(i + n - 1) % n];
            const Point next = points[(i + 1) % n];
            if (points[i] == next || collinear(previous, points[i], next)) {
                points.erase(points.begin() + static_cast<std::ptrdiff_t>(i));
                removed = true;
            } else {
                ++i;
            }
        }
    }
}

Box edge_box(Point a, Point b) {
    return Box(std::min(a.x, b.x), std::min(a.y, b.y), std::max(a.x, b.x), std::max(a.y, b.y));
}

void require_simple(const std::vector<Point>& points) {
    const std::size_t n = points.size();
    for (std::size_t i = 0; i < n; ++i) {
        const Box first = edge_box(points[i], points[(i + 1) % n]);
        for (std::size_t j = i + 2; j < n; ++j) {
            if (i == 0 && j == n - 1) continue;
            if (first.touches(edge_box(points[j], points[(j + 1) % n])))
                throw GeometryError("polygon crosses or touches itself: edge from " + format_point(points[i]) +
                                    " meets edge from " + format_point(points[j]));
        }
    }
}

void start_at_lowest(std::vector<Point>& points) {
    std::rotate(points.begin(), std::min_element(points.begin(), points.end()), points.end());
}

}  // namespace

bool on_grid(Coord value, Coord grid) {
    if (grid <= 0) throw GeometryError("grid " + std::to_string(grid) + " nm is not positive");
    return value % grid == 0;
}

Coord require_grid(Coord value, const std::string& what, Coord grid) {
    if (!on_grid(value, grid))
        throw GeometryError(what + " " + std::to_string(value) + " nm is off the " + std::to_string(grid) +
                            " nm grid");
    return value;
}

std::string orientation_name(Orientation orientation) { return kOrientationNames[index_of(orientation)]; }

Orientation orientation_from_name(const std::string& name) {
    for (std::size_t i = 0; i < kOrientationNames.size(); ++i)
        if (name == kOrientationNames[i]) return static_cast<Orientation>(i);
    throw GeometryError("unknown orientation '" + name + "'");
}

Transform::Transform(Orientation orientation, Point displacement)
    : orientation_(orientation), displacement_(displacement) {}

Transform::Transform(Point displacement) : displacement_(displacement) {}

Point Transform::apply(Point p) const {
    const Point turned = multiply(matrix_of(orientation_), p);
    return {turned.x + displacement_.x, turned.y + displacement_.y};
}

Transform Transform::inverted() const {
    const Matrix inverse = transposed(matrix_of(orientation_));
    const Point back = multiply(inverse, displacement_);
    return Transform(orientation_of(inverse), {-back.x, -back.y});
}

Transform Transform::operator*(const Transform& other) const {
    const Matrix product = multiply(matrix_of(orientation_), matrix_of(other.orientation_));
    return Transform(orientation_of(product), apply(other.displacement_));
}

bool Transform::swaps_axes() const { return matrix_of(orientation_).xx == 0; }

bool Transform::is_mirror() const {
    const Matrix m = matrix_of(orientation_);
    return m.xx * m.yy - m.xy * m.yx < 0;
}

Box::Box(Coord left, Coord bottom, Coord right, Coord top)
    : empty_(false), left_(left), bottom_(bottom), right_(right), top_(top) {
    if (right < left || top < bottom)
        throw GeometryError("box left " + std::to_string(left) + " bottom " + std::to_string(bottom) + " right " +
                            std::to_string(right) + " top " + std::to_string(top) + " is inverted");
}

Box Box::centred(Point centre, Coord width, Coord height) {
    const Coord left = centre.x - width / 2;
    const Coord bottom = centre.y - height / 2;
    return Box(left, bottom, left + width, bottom + height);
}

bool Box::on_grid(Coord grid) const {
    if (empty_) return true;
    return geom::on_grid(left_, grid) && geom::on_grid(bottom_, grid) && geom::on_grid(right_, grid) &&
           geom::on_grid(top_, grid);
}

bool Box::contains(Point p) const {
    return !empty_ && p.x >= left_ && p.x <= right_ && p.y >= bottom_ && p.y <= top_;
}

bool Box::contains(const Box& other) const {
    return !empty_ && !other.empty_ && other.left_ >= left_ && other.right_ <= right_ &&
           other.bottom_ >= bottom_ && other.top_ <= top_;
}

bool Box::overlaps(const Box& other) const {
    return !empty_ && !other.empty_ && std::min(right_, other.right_) > std::max(left_, other.left_) &&
           std::min(top_, other.top_) > std::max(bottom_, other.bottom_);
}

bool Box::touches(const Box& other) const {
    return !empty_ && !other.empty_ && std::min(right_, other.right_) >= std::max(left_, other.left_) &&
           std::min(top_, other.top_) >= std::max(bottom_, other.bottom_);
}

Box& Box::move(Coord dx, Coord dy) {
    if (empty_) return *this;
    left_ += dx;
    right_ += dx;
    bottom_ += dy;
    top_ += dy;
    return *this;
}

Box Box::moved(Coord dx, Coord dy) const { return Box(*this).move(dx, dy); }

Box& Box::enlarge(Coord dx, Coord dy) {
    if (empty_) return *this;
    left_ -= dx;
    right_ += dx;
    bottom_ -= dy;
    top_ += dy;
    if (right_ < left_ || top_ < bottom_) *this = Box();
    return *this;
}

Box Box::enlarged(Coord dx, Coord dy) const { return Box(*this).enlarge(dx, dy); }

Box& Box::transform(const Transform& t) {
    if (empty_) return *this;
    const Point a = t.apply({left_, bottom_});
    const Point b = t.apply({right_, top_});
    *this = Box(std::min(a.x, b.x), std::min(a.y, b.y), std::max(a.x, b.x), std::max(a.y, b.y));
    return *this;
}

Box Box::transformed(const Transform& t) const { return Box(*this).transform(t); }

Box& Box::join(const Box& other) {
    if (other.empty_) return *this;
    if (empty_) return *this = other;
    left_ = std::min(left_, other.left_);
    bottom_ = std::min(bottom_, other.bottom_);
    right_ = std::max(right_, other.right_);
    top_ = std::max(top_, other.top_);
    return *this;
}

Box Box::joined(const Box& other) const { return Box(*this).join(other); }

Box Box::intersection(const Box& other) const {
    if (!touches(other)) return Box();
    return Box(std::max(left_, other.left_), std::max(bottom_, other.bottom_), std::min(right_, other.right_),
               std::min(top_, other.top_));
}

Coord Box::gap_x(const Box& a, const Box& b) {
    if (a.empty_ || b.empty_) throw GeometryError("gap along x asked of an empty box");
    return std::max<Coord>(0, std::max(a.left_, b.left_) - std::min(a.right_, b.right_));
}

Coord Box::gap_y(const Box& a, const Box& b) {
    if (a.empty_ || b.empty_) throw GeometryError("gap along y asked of an empty box");
    return std::max<Coord>(0, std::max(a.bottom_, b.bottom_) - std::min(a.top_, b.top_));
}

bool operator==(const Box& a, const Box& b) {
    if (a.empty_ || b.empty_) return a.empty_ == b.empty_;
    return a.left_ == b.left_ && a.bottom_ == b.bottom_ && a.right_ == b.right_ && a.top_ == b.top_;
}

Polygon::Polygon(const Box& box) {
    if (box.empty()) throw GeometryError("polygon from an empty box");
    if (box.area() == 0)
        throw GeometryError("polygon from box " + format_point({box.left(), box.bottom()}) + " to " +
                            format_point({box.right(), box.top()}) + " has zero area");
    require_grid(box.left(), "polygon box left");
    require_grid(box.bottom(), "polygon box bottom");
    require_grid(box.right(), "polygon box right");
    require_grid(box.top(), "polygon box top");
    points_ = {{box.left(), box.bottom()}, {box.right(), box.bottom()}, {box.right(), box.top()},
               {box.left(), box.top()}};
}

Polygon::Polygon(std::vector<Point> points) {
    if (points.size() < 4)
        throw GeometryError("polygon has " + std::to_string(points.size()) + " points, fewer than four");
    for (const Point& p : points)
        if (!geom::on_grid(p.x) || !geom::on_grid(p.y))
            throw GeometryError("polygon point " + format_point(p) + " is off the " + std::to_string(kGrid) +
                                " nm grid");
    for (std::size_t i = 0; i < points.size(); ++i) {
        const Point& a = points[i];
        const Point& b = points[(i + 1) % points.size()];
        if (a.x != b.x && a.y != b.y)
            throw GeometryError("polygon edge " + format_point(a) + " to " + format_point(b) +
                                " is not rectilinear");
    }
    remove_redundant_points(points);
    const Coord doubled_area = points.size() < 4 ? 0 : doubled_signed_area(points);
    if (doubled_area == 0) throw GeometryError("polygon has zero area");
    require_simple(points);
    if (doubled_area < 0) std::reverse(points.begin(), points.end());
    start_at_lowest(points);
    points_ = std::move(points);
}

Box Polygon::bbox() const {
    Box result;
    for (const Point& p : points_) result.join(Box(p.x, p.y, p.x, p.y));
    return result;
}

Coord Polygon::area() const { return doubled_signed_area(points_) / 2; }

bool Polygon::is_box() const { return points_.size() == 4; }

bool Polygon::contains(Point p) const {
    bool inside = false;
    for (std::size_t i = 0; i < points_.size(); ++i) {
        const Point& a = points_[i];
        const Point& b = points_[(i + 1) % points_.size()];
        if (edge_box(a, b).contains(p)) return true;
        // Crossings of a ray running towards +x
        if (a.x == b.x && a.x > p.x && std::min(a.y, b.y) <= p.y && p.y < std::max(a.y, b.y)) inside = !inside;
    }
    return inside;
}

Polygon& Polygon::move(Coord dx, Coord dy) {
    require_grid(dx, "polygon move along x");
    require_grid(dy, "polygon move along y");
    for (Point& p : points_) {
        p.x += dx;
        p.y += dy;
    }
    return *this;
}

Polygon Polygon::moved(Coord dx, Coord dy) const { return Polygon(*this).move(dx, dy); }

Polygon& Polygon::transform(const Transform& t) {
    if (points_.empty()) return *this;
    require_grid(t.displacement().x, "transform displacement x");
    require_grid(t.displacement().y, "transform displacement y");
    for (Point& p : points_) p = t.apply(p);
    if (t.is_mirror()) std::reverse(points_.begin(), points_.end());
    start_at_lowest(points_);
    return *this;
}

Polygon Polygon::transformed(const Transform& t) const { return Polygon(*this).transform(t); }

bool operator==(const Polygon& a, const Polygon& b) { return a.points_ == b.points_; }

}  // namespace amber::geom
