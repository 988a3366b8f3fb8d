#include <catch2/catch_test_macros.hpp>

#include "support.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <limits>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "gds/gds_writer.h"
#include "tech/layers.h"

using amber::gds::GdsError;
using namespace amber::geom;
namespace layers = amber::tech::layers;

namespace {

struct GdsRecord {
    std::uint8_t type = 0;
    std::uint8_t data = 0;
    std::vector<std::uint8_t> payload;

    int int16(std::size_t index) const {
        return static_cast<std::int16_t>((payload.at(2 * index) << 8) | payload.at(2 * index + 1));
    }
    std::int32_t int32(std::size_t index) const {
        std::uint32_t value = 0;
        for (std::size_t i = 0; i < 4; ++i) value = (value << 8) | payload.at(4 * index + i);
        return static_cast<std::int32_t>(value);
    }
    std::string text() const { return std::string(payload.begin(), payload.end()); }
};

std::vector<GdsRecord> walk(const std::vector<std::uint8_t>& bytes) {
    std::vector<GdsRecord> records;
    std::size_t at = 0;
    while (at < bytes.size()) {
        REQUIRE(at + 4 <= bytes.size());
        const std::size_t length = (bytes[at] << 8) | bytes[at + 1];
        REQUIRE(length >= 4);
        REQUIRE(length % 2 == 0);
        REQUIRE(at + length <= bytes.size());
        GdsRecord record;
        record.type = bytes[at + 2];
        record.data = bytes[at + 3];
        record.payload.assign(bytes.begin() + at + 4, bytes.begin() + at + length);
        records.push_back(record);
        at += length;
    }
    return records;
}

std::uint64_t as_integer(const std::array<std::uint8_t, 8>& bytes) {
    std::uint64_t value = 0;
    for (auto byte : bytes) value = (value << 8) | byte;
    return value;
}

// Exact for mantissas that fit a double, which every encoded double does
double decode_real8(std::uint64_t bits) {
    const int exponent = static_cast<int>((bits >> 56) & 0x7F) - 64;
    const std::uint64_t mantissa = bits & 0x00FFFFFFFFFFFFFFull;
    const double magnitude = std::ldexp(static_cast<double>(mantissa), 4 * exponent - 56);
    return (bits >> 63) ? -magnitude : magnitude;
}

template <typename Action>
std::string failure(Action action) { return amber::testing::message_of<GdsError>(action); }

using amber::testing::mentions;

CellLayout probe_cell() {
    CellLayout cell;
    cell.name = "probe";
    cell.outline = Box(0, 0, 960, 3360);
    cell.add(layers::Metal1, Box(0, 0, 480, 3360));
    cell.add(layers::Activ, Polygon({{0, 0}, {200, 0}, {200, 100}, {100, 100}, {100, 300}, {0, 300}}));
    cell.labels.push_back({layers::Metal1Text, {240, 1000}, "A"});
    return cell;
}

enum : std::uint8_t {
    Header = 0x00, BeginLibrary = 0x01, LibraryName = 0x02, Units = 0x03, EndLibrary = 0x04,
    BeginStructure = 0x05, StructureName = 0x06, EndStructure = 0x07, Boundary = 0x08, Text = 0x0C,
    LayerNumber = 0x0D, Datatype = 0x0E, Coordinates = 0x10, EndElement = 0x11, Texttype = 0x16,
    Presentation = 0x17, String = 0x19,
};

std::filesystem::path scratch_folder() {
    auto folder = std::filesystem::temp_directory_path() / "amber_test_gds";
    std::filesystem::create_directories(folder);
    return folder;
}

}  // namespace

TEST_CASE("gds: real8 of the units is the exact image of the double", "[gds]") {
    // 0.001 truncated to 56 bits would end in EF and 1e-9 rounded would end in 53; both read back
    // as the same doubles, but only these are the doubles to the last bit, as KLayout writes them.
    CHECK(as_integer(amber::gds::real8(1e-3)) == 0x3E4189374BC6A7F0ull);
    CHECK(as_integer(amber::gds::real8(1e-9)) == 0x3944B82FA09B5A54ull);
    CHECK(decode_real8(0x3E4189374BC6A7F0ull) == 1e-3);
    CHECK(decode_real8(0x3944B82FA09B5A54ull) == 1e-9);
}

TEST_CASE("gds: real8 round trip is exact", "[gds]") {
    for (double value : {1.0, 0.5, 0.0625, 0.0625 * (1 - 1e-16), 16.0, 15.999999, -2.5, 1e-3, 1e-9, 1e-6, 123456.789,
                         std::ldexp(1.0, -260), std::ldexp(1.0, 251)}) {
        INFO(value);
        const auto bits = as_integer(amber::gds::real8(value));
        CHECK(decode_real8(bits) == value);
        const std::uint64_t mantissa = bits & 0x00FFFFFFFFFFFFFFull;
        CHECK(mantissa >= (1ull << 52));
        CHECK(mantissa < (1ull << 56));
    }
    CHECK(as_integer(amber::gds::real8(0.0)) == 0);
    CHECK(as_integer(amber::gds::real8(1.0)) == 0x4110000000000000ull);
}

TEST_CASE("gds: real8 refuses values out of its range", "[gds]") {
    CHECK(mentions(failure([] { amber::gds::real8(std::ldexp(1.0, 252)); }), "cannot hold"));
    CHECK(mentions(failure([] { amber::gds::real8(std::ldexp(1.0, -262)); }), "cannot hold"));
    CHECK(mentions(failure([] { amber::gds::real8(std::numeric_limits<double>::quiet_NaN()); }), "not finite"));
}

TEST_CASE("gds: a small cell encodes to records in order", "[gds]") {
    const CellLayout cell = probe_cell();
    const auto bytes = amber::gds::encode(cell);
    const auto records = walk(bytes);

    std::vector<std::uint8_t> types;
    for (const auto& record : records) types.push_back(record.type);
    // Shapes come by layer, Activ 1/0 before Metal1 8/0
    const std::vector<std::uint8_t> expected = {
        Header, BeginLibrary, LibraryName, Units, BeginStructure, StructureName,
        Boundary, LayerNumber, Datatype, Coordinates, EndElement,
        Boundary, LayerNumber, Datatype, Coordinates, EndElement,
        Text, LayerNumber, Texttype, Presentation, Coordinates, String, EndElement,
        EndStructure, EndLibrary};
    REQUIRE(types == expected);

    CHECK(records[0].int16(0) == 600);
    CHECK(records[1].payload == std::vector<std::uint8_t>(24, 0));
    CHECK(records[2].text() == std::string("amber_a8t") + '\0');
    CHECK(records[3].payload.size() == 16);
    CHECK(records[4].payload == std::vector<std::uint8_t>(24, 0));
    CHECK(records[5].text() == std::string("probe") + '\0');

    CHECK(records[7].int16(0) == 1);
    CHECK(records[8].int16(0) == 0);
    const auto& activ = cell.shapes.at(layers::Activ).front().points();
    REQUIRE(records[9].payload.size() == 8 * (activ.size() + 1));
    for (std::size_t i = 0; i <= activ.size(); ++i) {
        CHECK(records[9].int32(2 * i) == activ[i % activ.size()].x);
        CHECK(records[9].int32(2 * i + 1) == activ[i % activ.size()].y);
    }

    CHECK(records[12].int16(0) == 8);
    CHECK(records[13].int16(0) == 0);
    REQUIRE(records[14].payload.size() == 8 * 5);
    CHECK(records[14].int32(0) == records[14].int32(8));
    CHECK(records[14].int32(1) == records[14].int32(9));

    CHECK(records[17].int16(0) == 8);
    CHECK(records[18].int16(0) == 25);
    CHECK(records[19].int16(0) == 0x0005);
    CHECK(records[20].int32(0) == 240);
    CHECK(records[20].int32(1) == 1000);
    CHECK(records[21].text() == std::string("A") + '\0');

    CHECK(amber::gds::encode(probe_cell()) == bytes);
}

TEST_CASE("gds: strings of odd length are padded and even ones are not", "[gds]") {
    CellLayout cell = probe_cell();
    cell.labels = {{layers::Metal1Text, {0, 0}, "CLK"}, {layers::Metal1Text, {0, 0}, "IN"}};
    std::vector<std::string> strings;
    for (const auto& record : walk(amber::gds::encode(cell)))
        if (record.type == String) strings.push_back(record.text());
    REQUIRE(strings.size() == 2);
    CHECK(strings[0] == std::string("CLK") + '\0');
    CHECK(strings[1] == "IN");
}

TEST_CASE("gds: a coordinate past int32 fails", "[gds]") {
    const Coord largest = 2147483645;  // the last 5 nm grid point inside int32
    CellLayout inside = probe_cell();
    inside.add(layers::Metal2, Box(-largest, -largest, -largest + 100, -largest + 100));
    inside.add(layers::Metal2, Box(largest - 100, largest - 100, largest, largest));
    CHECK_FALSE(amber::gds::encode(inside).empty());

    CellLayout past_right = probe_cell();
    past_right.add(layers::Metal2, Box(0, 0, largest + 5, 100));
    const auto message = failure([&] { amber::gds::encode(past_right); });
    CHECK(mentions(message, "2147483650"));
    CHECK(mentions(message, "10/0"));
    CHECK(mentions(message, "probe"));

    CellLayout past_bottom = probe_cell();
    past_bottom.add(layers::Metal2, Box(0, -largest - 5, 100, 0));
    CHECK(mentions(failure([&] { amber::gds::encode(past_bottom); }), "-2147483650"));

    CellLayout label_past = probe_cell();
    label_past.labels.push_back({layers::Metal1Text, {largest + 5, 0}, "B"});
    CHECK(mentions(failure([&] { amber::gds::encode(label_past); }), "8/25"));
}

TEST_CASE("gds: a cell without a name, an empty label or a layer out of range fails", "[gds]") {
    CellLayout unnamed = probe_cell();
    unnamed.name.clear();
    CHECK(mentions(failure([&] { amber::gds::encode(unnamed); }), "without a name"));

    CellLayout blank_label = probe_cell();
    blank_label.labels.push_back({layers::Metal1Text, {0, 0}, ""});
    CHECK(mentions(failure([&] { amber::gds::encode(blank_label); }), "empty label"));

    CellLayout high_layer = probe_cell();
    high_layer.add(Layer{32767, 0}, Box(0, 0, 10, 10));
    CHECK_FALSE(amber::gds::encode(high_layer).empty());
    high_layer.add(Layer{32768, 0}, Box(0, 0, 10, 10));
    CHECK(mentions(failure([&] { amber::gds::encode(high_layer); }), "32768/0"));

    CellLayout negative_datatype = probe_cell();
    negative_datatype.add(Layer{8, -1}, Box(0, 0, 10, 10));
    CHECK(mentions(failure([&] { amber::gds::encode(negative_datatype); }), "8/-1"));
}

TEST_CASE("gds: write stores the encoded bytes", "[gds]") {
    const auto path = (scratch_folder() / "probe.gds").string();
    amber::gds::write(probe_cell(), path);
    std::ifstream in(path, std::ios::binary);
    const std::vector<std::uint8_t> stored((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    CHECK(stored == amber::gds::encode(probe_cell()));
    std::filesystem::remove(path);
}

TEST_CASE("gds: an unwritable path fails naming it", "[gds]") {
    const std::string path = "/nonexistent_amber_folder/probe.gds";
    CHECK(mentions(failure([&] { amber::gds::write(probe_cell(), path); }), path));
    const std::string intent_path = "/nonexistent_amber_folder/probe.json";
    CHECK(mentions(failure([&] { amber::gds::write_intent(probe_cell(), intent_path); }), intent_path));
    const auto folder = scratch_folder().string();
    CHECK(mentions(failure([&] { amber::gds::write(probe_cell(), folder); }), folder));
}

TEST_CASE("gds: the intent file lists what was drawn", "[gds]") {
    CellLayout cell = probe_cell();
    cell.shapes[layers::NWell];  // a layer without shapes is left out
    const auto path = (scratch_folder() / "probe.json").string();
    amber::gds::write_intent(cell, path);
    std::ifstream in(path);
    const auto intent = nlohmann::json::parse(in);
    std::filesystem::remove(path);

    CHECK(intent.at("cell") == "probe");
    CHECK(intent.at("outline") == nlohmann::json({0, 0, 960, 3360}));
    const auto& intent_layers = intent.at("layers");
    CHECK(intent_layers.size() == 2);
    CHECK_FALSE(intent_layers.contains("31/0"));
    REQUIRE(intent_layers.at("8/0").size() == 1);
    const auto& metal = cell.shapes.at(layers::Metal1).front().points();
    REQUIRE(intent_layers.at("8/0")[0].size() == metal.size());
    for (std::size_t i = 0; i < metal.size(); ++i)
        CHECK(intent_layers.at("8/0")[0][i] == nlohmann::json({metal[i].x, metal[i].y}));
    CHECK(intent_layers.at("1/0")[0].size() == 6);
    REQUIRE(intent.at("labels").size() == 1);
    CHECK(intent.at("labels")[0] == nlohmann::json({{"layer", "8/25"}, {"x", 240}, {"y", 1000}, {"text", "A"}}));
}

TEST_CASE("gds: the intent file of an empty cell is valid JSON", "[gds]") {
    CellLayout cell;
    cell.name = "empty";
    const auto path = (scratch_folder() / "empty.json").string();
    amber::gds::write_intent(cell, path);
    std::ifstream in(path);
    const auto intent = nlohmann::json::parse(in);
    std::filesystem::remove(path);
    CHECK(intent.at("outline").is_null());
    CHECK(intent.at("layers").empty());
    CHECK(intent.at("labels").empty());
}
