#include <algorithm>
#include <array>
#include <cstddef>
#include <deque>
#include <map>
#include <utility>

#include "geom/geom.h"

namespace amber::geom {

namespace {

// Vertical strips of a simple rectilinear polygon
std::vector<Box> polygon_boxes(const Polygon& polygon) {
    if (polygon.is_box()) return {polygon.bbox()};
    const auto& points = polygon.points();
    std::vector<Coord> xs;
    for (const Point& p : points) xs.push_back(p.x);
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());

    std::vector<Box> boxes;
    std::vector<Coord> crossings;
    for (std::size_t k = 0; k + 1 < xs.size(); ++k) {
        crossings.clear();
        for (std::size_t i = 0; i < points.size(); ++i) {
            const Point& a = points[i];
            const Point& b = points[(i + 1) % points.size()];
            if (a.y == b.y && std::min(a.x, b.x) <= xs[k] && std::max(a.x, b.x) >= xs[k + 1])
                crossings.push_back(a.y);
        }
        std::sort(crossings.begin(), crossings.end());
        for (std::size_t m = 0; m + 1 < crossings.size(); m += 2)
            boxes.emplace_back(xs[k], crossings[m], xs[k + 1], crossings[m + 1]);
    }
    return boxes;
}

std::vector<Box> polygons_boxes(const std::vector<Polygon>& polygons) {
    std::vector<Box> boxes;
    for (const Polygon& polygon : polygons) {
        const std::vector<Box> pieces = polygon_boxes(polygon);
        boxes.insert(boxes.end(), pieces.begin(), pieces.end());
    }
    return boxes;
}

// Filled cells between consecutive distinct x and y coordinates
struct CellGrid {
    std::vector<Coord> xs;
    std::vector<Coord> ys;
    std::vector<char> cells;

    long columns() const { return xs.size() < 2 ? 0 : static_cast<long>(xs.size()) - 1; }
    long rows() const { return ys.size() < 2 ? 0 : static_cast<long>(ys.size()) - 1; }
    std::size_t index(long column, long row) const { return static_cast<std::size_t>(row * columns() + column); }
    bool inside(long column, long row) const {
        return column >= 0 && row >= 0 && column < columns() && row < rows();
    }
    bool filled(long column, long row) const { return inside(column, row) && cells[index(column, row)]; }
    Coord cell_area(long column, long row) const {
        const auto c = static_cast<std::size_t>(column);
        const auto r = static_cast<std::size_t>(row);
        return (xs[c + 1] - xs[c]) * (ys[r + 1] - ys[r]);
    }
};

long position(const std::vector<Coord>& coordinates, Coord value) {
    return std::lower_bound(coordinates.begin(), coordinates.end(), value) - coordinates.begin();
}

void add_coordinates(CellGrid& grid, const std::vector<Box>& boxes) {
    for (const Box& box : boxes) {
        grid.xs.push_back(box.left());
        grid.xs.push_back(box.right());
        grid.ys.push_back(box.bottom());
        grid.ys.push_back(box.top());
    }
}

void finish_coordinates(CellGrid& grid) {
    for (auto* coordinates : {&grid.xs, &grid.ys}) {
        std::sort(coordinates->begin(), coordinates->end());
        coordinates->erase(std::unique(coordinates->begin(), coordinates->end()), coordinates->end());
    }
    grid.cells.assign(static_cast<std::size_t>(grid.columns() * grid.rows()), 0);
}

// Cells under any of the boxes, by a two-dimensional difference array, so the cost is the cell count
std::vector<char> coverage(const CellGrid& grid, const std::vector<Box>& boxes) {
    const long width = grid.columns() + 1;
    const long height = grid.rows() + 1;
    std::vector<long> counts(static_cast<std::size_t>(width * height), 0);
    auto at = [&](long column, long row) -> long& { return counts[static_cast<std::size_t>(row * width + column)]; };
    for (const Box& box : boxes) {
        if (box.empty() || box.area() == 0) continue;
        const long left = position(grid.xs, box.left());
        const long right = position(grid.xs, box.right());
        const long bottom = position(grid.ys, box.bottom());
        const long top = position(grid.ys, box.top());
        at(left, bottom) += 1;
        at(right, bottom) -= 1;
        at(left, top) -= 1;
        at(right, top) += 1;
    }
    std::vector<char> cells(static_cast<std::size_t>(grid.columns() * grid.rows()), 0);
    for (long row = 0; row < height; ++row)
        for (long column = 0; column < width; ++column) {
            if (column > 0) at(column, row) += at(column - 1, row);
            if (row > 0) at(column, row) += at(column, row - 1);
            if (column > 0 && row > 0) at(column, row) -= at(column - 1, row - 1);
            if (column < grid.columns() && row < grid.rows() && at(column, row) > 0)
                cells[grid.index(column, row)] = 1;
        }
    return cells;
}

CellGrid grid_of(const std::vector<Box>& boxes) {
    CellGrid grid;
    add_coordinates(grid, boxes);
    finish_coordinates(grid);
    grid.cells = coverage(grid, boxes);
    return grid;
}

enum class Operation { Union, Intersection, Difference, Exclusive };

CellGrid combine(const std::vector<Polygon>& first, const std::vector<Polygon>& second, Operation operation) {
    const std::vector<Box> a = polygons_boxes(first);
    const std::vector<Box> b = polygons_boxes(second);
    CellGrid grid;
    add_coordinates(grid, a);
    add_coordinates(grid, b);
    finish_coordinates(grid);
    const std::vector<char> in_a = coverage(grid, a);
    const std::vector<char> in_b = coverage(grid, b);
    for (std::size_t i = 0; i < grid.cells.size(); ++i) {
        const bool x = in_a[i] != 0;
        const bool y = in_b[i] != 0;
        bool result = false;
        switch (operation) {
            case Operation::Union: result = x || y; break;
            case Operation::Intersection: result = x && y; break;
            case Operation::Difference: result = x && !y; break;
            case Operation::Exclusive: result = x != y; break;
        }
        grid.cells[i] = result ? 1 : 0;
    }
    return grid;
}

// Maximal runs along each row. A run identical to one in the row below extends that box.
std::vector<Box> grid_boxes(const CellGrid& grid) {
    std::vector<Box> boxes;
    std::map<std::pair<long, long>, long> open;  // run columns to starting row
    for (long row = 0; row <= grid.rows(); ++row) {
        std::map<std::pair<long, long>, long> continuing;
        for (long column = 0; row < grid.rows() && column < grid.columns();) {
            if (!grid.filled(column, row)) {
                ++column;
                continue;
            }
            const long first = column;
            while (grid.filled(column, row)) ++column;
            const std::pair<long, long> run{first, column};
            const auto found = open.find(run);
            if (found == open.end()) {
                continuing[run] = row;
            } else {
                continuing[run] = found->second;
                open.erase(found);
            }
        }
        for (const auto& [run, start] : open)
            boxes.emplace_back(grid.xs[static_cast<std::size_t>(run.first)], grid.ys[static_cast<std::size_t>(start)],
                               grid.xs[static_cast<std::size_t>(run.second)], grid.ys[static_cast<std::size_t>(row)]);
        open = std::move(continuing);
    }
    std::sort(boxes.begin(), boxes.end(), [](const Box& a, const Box& b) {
        return a.bottom() != b.bottom() ? a.bottom() < b.bottom() : a.left() < b.left();
    });
    return boxes;
}

// A direction doubles as the side of the owning cell, bottom, right, top and left in turn
enum Direction { East = 0, North = 1, West = 2, South = 3 };

constexpr std::array<long, 4> kStepColumn = {1, 0, -1, 0};
constexpr std::array<long, 4> kStepRow = {0, 1, 0, -1};

struct Loop {
    int label = -1;
    std::vector<Point> points;
    Coord doubled_area = 0;
    long leftmost_column = 0;
};

class Tracer {
public:
    Tracer(const CellGrid& grid, const std::vector<int>& labels)
        : grid_(grid), labels_(labels), visited_(labels.size(), 0) {}

    std::vector<Loop> loops() {
        std::vector<Loop> result;
        for (long row = 0; row < grid_.rows(); ++row)
            for (long column = 0; column < grid_.columns(); ++column) {
                if (label(column, row) < 0) continue;
                // Start vertex of each side walked with the cell on the left
                const std::array<std::pair<long, long>, 4> starts = {
                    {{column, row}, {column + 1, row}, {column + 1, row + 1}, {column, row + 1}}};
                for (int side = 0; side < 4; ++side) {
                    const auto direction = static_cast<Direction>(side);
                    const auto [vertex_column, vertex_row] = starts[static_cast<std::size_t>(side)];
                    if (leaves(vertex_column, vertex_row, direction, label(column, row)) && !visited(column, row, side))
                        result.push_back(walk(vertex_column, vertex_row, direction));
                }
            }
        return result;
    }

private:
    int label(long column, long row) const {
        return grid_.inside(column, row) ? labels_[grid_.index(column, row)] : -1;
    }

    // The cell owning the edge that leaves the vertex in this direction
    static std::pair<long, long> owner(long column, long row, Direction direction) {
        switch (direction) {
            case East: return {column, row};
            case North: return {column - 1, row};
            case West: return {column - 1, row - 1};
            case South: return {column, row - 1};
        }
        return {column, row};
    }

    // A boundary edge of the label leaves the vertex in this direction
    bool leaves(long column, long row, Direction direction, int wanted) const {
        const auto [inner_column, inner_row] = owner(column, row, direction);
        const auto [outer_column, outer_row] = owner(column, row, static_cast<Direction>((direction + 3) % 4));
        return label(inner_column, inner_row) == wanted && label(outer_column, outer_row) != wanted;
    }

    bool visited(long column, long row, int side) const {
        return (visited_[grid_.index(column, row)] >> side) & 1;
    }

    // Takes the sharpest right turn. Where a component meets itself at a corner, this closes the
    // enclosed background into a hole loop instead of tracing one loop through the corner twice.
    Loop walk(long start_column, long start_row, Direction start_direction) {
        Loop loop;
        const auto [first_column, first_row] = owner(start_column, start_row, start_direction);
        loop.label = label(first_column, first_row);
        loop.leftmost_column = start_column;
        long column = start_column;
        long row = start_row;
        Direction direction = start_direction;
        Direction previous = static_cast<Direction>((start_direction + 1) % 4);
        do {
            if (direction != previous)
                loop.points.push_back({grid_.xs[static_cast<std::size_t>(column)],
                                       grid_.ys[static_cast<std::size_t>(row)]});
            const auto [cell_column, cell_row] = owner(column, row, direction);
            visited_[grid_.index(cell_column, cell_row)] |= static_cast<char>(1 << direction);
            column += kStepColumn[direction];
            row += kStepRow[direction];
            loop.leftmost_column = std::min(loop.leftmost_column, column);
            previous = direction;
            for (int turn : {3, 0, 1}) {
                const auto candidate = static_cast<Direction>((previous + turn) % 4);
                if (leaves(column, row, candidate, loop.label)) {
                    direction = candidate;
                    break;
                }
            }
        } while (column != start_column || row != start_row || direction != start_direction);
        for (std::size_t i = 0; i < loop.points.size(); ++i) {
            const Point& a = loop.points[i];
            const Point& b = loop.points[(i + 1) % loop.points.size()];
            loop.doubled_area += a.x * b.y - b.x * a.y;
        }
        return loop;
    }

    const CellGrid& grid_;
    const std::vector<int>& labels_;
    std::vector<char> visited_;
};

// Edge-connected pieces of the filled cells, with a wall at each cut line of the cell's component
std::vector<int> label_pieces(const CellGrid& grid, const std::vector<int>& components,
                              const std::map<int, std::vector<long>>& cuts) {
    std::vector<int> labels(grid.cells.size(), -1);
    auto wall = [&](long column, long row, long next_column) {
        if (components.empty() || next_column == column) return false;
        const auto found = cuts.find(components[grid.index(column, row)]);
        if (found == cuts.end()) return false;
        const long line = std::max(column, next_column);
        return std::binary_search(found->second.begin(), found->second.end(), line);
    };
    int next_label = 0;
    std::deque<std::pair<long, long>> queue;
    for (long row = 0; row < grid.rows(); ++row)
        for (long column = 0; column < grid.columns(); ++column) {
            if (!grid.filled(column, row) || labels[grid.index(column, row)] >= 0) continue;
            labels[grid.index(column, row)] = next_label;
            queue.emplace_back(column, row);
            while (!queue.empty()) {
                const auto [c, r] = queue.front();
                queue.pop_front();
                for (int side = 0; side < 4; ++side) {
                    const long nc = c + kStepColumn[static_cast<std::size_t>(side)];
                    const long nr = r + kStepRow[static_cast<std::size_t>(side)];
                    if (!grid.filled(nc, nr) || labels[grid.index(nc, nr)] >= 0 || wall(c, r, nc)) continue;
                    labels[grid.index(nc, nr)] = next_label;
                    queue.emplace_back(nc, nr);
                }
            }
            ++next_label;
        }
    return labels;
}

// A component with a hole is cut by vertical lines at the left edge of each hole, which opens every hole.
std::vector<Polygon> grid_polygons(const CellGrid& grid) {
    std::vector<int> labels = label_pieces(grid, {}, {});
    std::vector<Loop> loops = Tracer(grid, labels).loops();
    std::map<int, std::vector<long>> cuts;
    for (const Loop& loop : loops)
        if (loop.doubled_area < 0) cuts[loop.label].push_back(loop.leftmost_column);
    if (!cuts.empty()) {
        for (auto& [label, columns] : cuts) {
            std::sort(columns.begin(), columns.end());
            columns.erase(std::unique(columns.begin(), columns.end()), columns.end());
        }
        labels = label_pieces(grid, labels, cuts);
        loops = Tracer(grid, labels).loops();
    }
    std::vector<Polygon> polygons;
    for (const Loop& loop : loops) {
        if (loop.doubled_area < 0) throw GeometryError("region keeps a hole after cutting");
        polygons.emplace_back(loop.points);
    }
    std::sort(polygons.begin(), polygons.end(),
              [](const Polygon& a, const Polygon& b) { return a.points().front() < b.points().front(); });
    return polygons;
}

Region region_of(const CellGrid& grid) {
    Region result;
    for (const Polygon& polygon : grid_polygons(grid)) result.insert(polygon);
    return result;
}

// Sizing along one axis works on each row or column of cells alone, growing or shrinking every run by d
Region size_along(const Region& region, Coord d, bool along_x) {
    if (d == 0) return region;
    const CellGrid grid = grid_of(polygons_boxes(region.raw()));
    const long lines = along_x ? grid.rows() : grid.columns();
    const long length = along_x ? grid.columns() : grid.rows();
    const std::vector<Coord>& along = along_x ? grid.xs : grid.ys;
    const std::vector<Coord>& across = along_x ? grid.ys : grid.xs;
    auto filled = [&](long line, long step) { return along_x ? grid.filled(step, line) : grid.filled(line, step); };
    std::vector<Box> boxes;
    for (long line = 0; line < lines; ++line) {
        const Coord low_side = across[static_cast<std::size_t>(line)];
        const Coord high_side = across[static_cast<std::size_t>(line + 1)];
        for (long step = 0; step < length;) {
            if (!filled(line, step)) {
                ++step;
                continue;
            }
            const long first = step;
            while (step < length && filled(line, step)) ++step;
            const Coord low = along[static_cast<std::size_t>(first)] - d;
            const Coord high = along[static_cast<std::size_t>(step)] + d;
            if (high <= low) continue;
            boxes.push_back(along_x ? Box(low, low_side, high, high_side) : Box(low_side, low, high_side, high));
        }
    }
    return Region(boxes).merged();
}

}  // namespace

Region::Region(const Box& box) { insert(box); }

Region::Region(const Polygon& polygon) { insert(polygon); }

Region::Region(const std::vector<Box>& boxes) {
    for (const Box& box : boxes) insert(box);
}

void Region::insert(const Box& box) {
    if (box.empty()) return;
    require_grid(box.left(), "region box left");
    require_grid(box.bottom(), "region box bottom");
    require_grid(box.right(), "region box right");
    require_grid(box.top(), "region box top");
    if (box.area() == 0) return;
    polygons_.emplace_back(box);
}

void Region::insert(const Polygon& polygon) {
    if (!polygon.empty()) polygons_.push_back(polygon);
}

void Region::insert(const Region& region) {
    polygons_.insert(polygons_.end(), region.polygons_.begin(), region.polygons_.end());
}

bool Region::empty() const { return polygons_.empty(); }

Coord Region::area() const {
    const CellGrid grid = grid_of(polygons_boxes(polygons_));
    Coord total = 0;
    for (long row = 0; row < grid.rows(); ++row)
        for (long column = 0; column < grid.columns(); ++column)
            if (grid.filled(column, row)) total += grid.cell_area(column, row);
    return total;
}

Box Region::bbox() const {
    Box result;
    for (const Polygon& polygon : polygons_) result.join(polygon.bbox());
    return result;
}

Region Region::merged() const { return region_of(grid_of(polygons_boxes(polygons_))); }

std::vector<Polygon> Region::polygons() const { return grid_polygons(grid_of(polygons_boxes(polygons_))); }

std::vector<Box> Region::boxes() const { return grid_boxes(grid_of(polygons_boxes(polygons_))); }

Region Region::operator|(const Region& other) const {
    return region_of(combine(polygons_, other.polygons_, Operation::Union));
}

Region Region::operator&(const Region& other) const {
    return region_of(combine(polygons_, other.polygons_, Operation::Intersection));
}

Region Region::operator-(const Region& other) const {
    return region_of(combine(polygons_, other.polygons_, Operation::Difference));
}

Region Region::operator^(const Region& other) const {
    return region_of(combine(polygons_, other.polygons_, Operation::Exclusive));
}

Region Region::sized(Coord d) const { return sized(d, d); }

Region Region::sized(Coord dx, Coord dy) const {
    require_grid(dx, "sizing along x");
    require_grid(dy, "sizing along y");
    return size_along(size_along(merged(), dx, true), dy, false);
}

bool Region::covers(const Box& box) const {
    if (box.empty()) return false;
    if (box.area() > 0) {
        CellGrid grid;
        const std::vector<Box> pieces = polygons_boxes(polygons_);
        add_coordinates(grid, pieces);
        add_coordinates(grid, {box});
        finish_coordinates(grid);
        grid.cells = coverage(grid, pieces);
        for (long row = position(grid.ys, box.bottom()); row < position(grid.ys, box.top()); ++row)
            for (long column = position(grid.xs, box.left()); column < position(grid.xs, box.right()); ++column)
                if (!grid.filled(column, row)) return false;
        return true;
    }
    // A line or a point is covered when the pieces it meets leave no gap along it
    const bool vertical = box.width() == 0;
    std::vector<std::pair<Coord, Coord>> spans;
    for (const Box& piece : polygons_boxes(polygons_)) {
        const Box common = piece.intersection(box);
        if (common.empty()) continue;
        spans.emplace_back(vertical ? common.bottom() : common.left(), vertical ? common.top() : common.right());
    }
    std::sort(spans.begin(), spans.end());
    const Coord start = vertical ? box.bottom() : box.left();
    const Coord end = vertical ? box.top() : box.right();
    Coord reach = start;
    bool reached = false;
    for (const auto& [low, high] : spans) {
        if (low > reach) break;
        reach = std::max(reach, high);
        reached = true;
    }
    return reached && reach >= end;
}

bool Region::overlaps(const Box& box) const {
    for (const Box& piece : polygons_boxes(polygons_))
        if (piece.overlaps(box)) return true;
    return false;
}

bool Region::touches(const Box& box) const {
    for (const Box& piece : polygons_boxes(polygons_))
        if (piece.touches(box)) return true;
    return false;
}

Region Region::transformed(const Transform& t) const {
    Region result;
    for (const Polygon& polygon : polygons_) result.insert(polygon.transformed(t));
    return result;
}

Region Region::moved(Coord dx, Coord dy) const {
    Region result;
    for (const Polygon& polygon : polygons_) result.insert(polygon.moved(dx, dy));
    return result;
}

}  // namespace amber::geom
