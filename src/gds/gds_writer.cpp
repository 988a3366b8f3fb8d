#include "gds/gds_writer.h"

#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>

#include <nlohmann/json.hpp>

namespace amber::gds {

namespace {

enum Record : std::uint8_t {
    Header = 0x00,
    BeginLibrary = 0x01,
    LibraryName = 0x02,
    Units = 0x03,
    EndLibrary = 0x04,
    BeginStructure = 0x05,
    StructureName = 0x06,
    EndStructure = 0x07,
    Boundary = 0x08,
    Text = 0x0C,
    LayerNumber = 0x0D,
    Datatype = 0x0E,
    Coordinates = 0x10,
    EndElement = 0x11,
    Texttype = 0x16,
    Presentation = 0x17,
    String = 0x19,
};

enum DataType : std::uint8_t { NoData = 0, BitArray = 1, Int16 = 2, Int32 = 3, Real8 = 5, Ascii = 6 };

constexpr std::size_t kMaxRecordLength = 65534;
constexpr std::uint16_t kStreamVersion = 600;
// Vertical and horizontal justification both centre
constexpr std::uint16_t kPresentationCentred = 0x0005;
constexpr int kMaxLayer = 32767;

std::string layer_name(const geom::Layer& layer) {
    return std::to_string(layer.number) + "/" + std::to_string(layer.datatype);
}

class Stream {
public:
    explicit Stream(const std::string& cell_name) : cell_name_(cell_name) {}

    void record(Record type, DataType data, std::size_t payload_size) {
        const std::size_t length = payload_size + 4;
        if (length > kMaxRecordLength)
            throw GdsError("cell " + cell_name_ + ": GDS record of " + std::to_string(length) +
                           " bytes exceeds the limit of " + std::to_string(kMaxRecordLength));
        int16(static_cast<std::uint16_t>(length));
        bytes_.push_back(type);
        bytes_.push_back(data);
    }

    void empty_record(Record type) { record(type, NoData, 0); }

    void int16_record(Record type, std::uint16_t value) {
        record(type, Int16, 2);
        int16(value);
    }

    void bit_array_record(Record type, std::uint16_t value) {
        record(type, BitArray, 2);
        int16(value);
    }

    void string_record(Record type, const std::string& text) {
        const std::size_t padded = text.size() + text.size() % 2;
        record(type, Ascii, padded);
        bytes_.insert(bytes_.end(), text.begin(), text.end());
        if (padded != text.size()) bytes_.push_back(0);
    }

    void timestamp_record(Record type) {
        record(type, Int16, 24);
        bytes_.insert(bytes_.end(), 24, 0);
    }

    void units_record() {
        record(Units, Real8, 16);
        for (double value : {kUserUnit, kDatabaseUnitMetres}) {
            const auto encoded = real8(value);
            bytes_.insert(bytes_.end(), encoded.begin(), encoded.end());
        }
    }

    void layer_records(const geom::Layer& layer, Record datatype_record) {
        if (layer.number < 0 || layer.number > kMaxLayer || layer.datatype < 0 || layer.datatype > kMaxLayer)
            throw GdsError("cell " + cell_name_ + ": layer " + layer_name(layer) + " is outside 0 to " +
                           std::to_string(kMaxLayer));
        int16_record(LayerNumber, static_cast<std::uint16_t>(layer.number));
        int16_record(datatype_record, static_cast<std::uint16_t>(layer.datatype));
    }

    void coordinate_record(const std::vector<geom::Point>& points, const geom::Layer& layer) {
        record(Coordinates, Int32, points.size() * 8);
        for (const auto& p : points) {
            int32(p.x, layer);
            int32(p.y, layer);
        }
    }

    std::vector<std::uint8_t> take() { return std::move(bytes_); }

private:
    void int16(std::uint16_t value) {
        bytes_.push_back(static_cast<std::uint8_t>(value >> 8));
        bytes_.push_back(static_cast<std::uint8_t>(value & 0xFF));
    }

    void int32(geom::Coord value, const geom::Layer& layer) {
        if (value < std::numeric_limits<std::int32_t>::min() || value > std::numeric_limits<std::int32_t>::max())
            throw GdsError("cell " + cell_name_ + ": coordinate " + std::to_string(value) + " on layer " +
                           layer_name(layer) + " does not fit a GDS int32");
        const auto bits = static_cast<std::uint32_t>(static_cast<std::int32_t>(value));
        for (int shift = 24; shift >= 0; shift -= 8) bytes_.push_back(static_cast<std::uint8_t>(bits >> shift));
    }

    std::string cell_name_;
    std::vector<std::uint8_t> bytes_;
};

std::ofstream open_output(const std::string& path, std::ios::openmode mode) {
    std::ofstream out(path, mode | std::ios::trunc);
    if (!out) throw GdsError("cannot open " + path + " for writing");
    return out;
}

void finish_output(std::ofstream& out, const std::string& path) {
    out.close();
    if (!out) throw GdsError("cannot write " + path);
}

}  // namespace

std::array<std::uint8_t, 8> real8(double value) {
    if (!std::isfinite(value)) throw GdsError("GDS real8 cannot hold a value that is not finite");
    std::array<std::uint8_t, 8> bytes{};
    if (value == 0) return bytes;

    // value = fraction * 2^binary_exponent with fraction in [0.5, 1), then
    // value = mantissa * 16^hex_exponent with mantissa in [1/16, 1).
    // The 53-bit fraction shifted by at most three bits fits the 56-bit mantissa without rounding.
    int binary_exponent = 0;
    const double fraction = std::frexp(std::fabs(value), &binary_exponent);
    const int hex_exponent = binary_exponent >= 0 ? (binary_exponent + 3) / 4 : -(-binary_exponent / 4);
    if (hex_exponent + 64 < 0 || hex_exponent + 64 > 127)
        throw GdsError("GDS real8 cannot hold " + std::to_string(value));
    const int shift = 3 + binary_exponent - 4 * hex_exponent;
    std::uint64_t mantissa = static_cast<std::uint64_t>(std::ldexp(fraction, 53)) << shift;

    bytes[0] = static_cast<std::uint8_t>((value < 0 ? 0x80 : 0x00) | (hex_exponent + 64));
    for (int i = 7; i >= 1; --i) {
        bytes[i] = static_cast<std::uint8_t>(mantissa & 0xFF);
        mantissa >>= 8;
    }
    return bytes;
}

std::vector<std::uint8_t> encode(const geom::CellLayout& cell) {
    if (cell.name.empty()) throw GdsError("a cell without a name cannot be written to GDS");
    Stream stream(cell.name);
    stream.int16_record(Header, kStreamVersion);
    stream.timestamp_record(BeginLibrary);
    stream.string_record(LibraryName, kLibraryName);
    stream.units_record();
    stream.timestamp_record(BeginStructure);
    stream.string_record(StructureName, cell.name);

    for (const auto& [layer, polygons] : cell.shapes) {
        for (const auto& polygon : polygons) {
            if (polygon.empty())
                throw GdsError("cell " + cell.name + ": empty polygon on layer " + layer_name(layer));
            stream.empty_record(Boundary);
            stream.layer_records(layer, Datatype);
            auto closed = polygon.points();
            closed.push_back(closed.front());
            stream.coordinate_record(closed, layer);
            stream.empty_record(EndElement);
        }
    }

    for (const auto& label : cell.labels) {
        if (label.text.empty())
            throw GdsError("cell " + cell.name + ": empty label on layer " + layer_name(label.layer));
        stream.empty_record(Text);
        stream.layer_records(label.layer, Texttype);
        stream.bit_array_record(Presentation, kPresentationCentred);
        stream.coordinate_record({label.position}, label.layer);
        stream.string_record(String, label.text);
        stream.empty_record(EndElement);
    }

    stream.empty_record(EndStructure);
    stream.empty_record(EndLibrary);
    return stream.take();
}

void write(const geom::CellLayout& cell, const std::string& path) {
    const auto bytes = encode(cell);
    auto out = open_output(path, std::ios::binary);
    out.write(reinterpret_cast<const char*>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
    finish_output(out, path);
}

void write_intent(const geom::CellLayout& cell, const std::string& path) {
    using Json = nlohmann::ordered_json;
    // One polygon or label a line, so that intent files read and diff well
    std::ostringstream text;
    text << "{\n \"cell\": " << Json(cell.name).dump() << ",\n \"outline\": ";
    if (cell.outline.empty())
        text << "null";
    else
        text << Json{cell.outline.left(), cell.outline.bottom(), cell.outline.right(), cell.outline.top()}.dump();

    text << ",\n \"layers\": {";
    bool first_layer = true;
    for (const auto& [layer, polygons] : cell.shapes) {
        // A layer without shapes leaves no trace in the GDS
        if (polygons.empty()) continue;
        text << (first_layer ? "\n" : ",\n") << "  " << Json(layer_name(layer)).dump() << ": [";
        first_layer = false;
        for (std::size_t i = 0; i < polygons.size(); ++i) {
            Json points = Json::array();
            for (const auto& p : polygons[i].points()) points.push_back({p.x, p.y});
            text << (i == 0 ? "\n" : ",\n") << "   " << points.dump();
        }
        text << "\n  ]";
    }
    text << (first_layer ? "}" : "\n }");

    text << ",\n \"labels\": [";
    for (std::size_t i = 0; i < cell.labels.size(); ++i) {
        const auto& label = cell.labels[i];
        const Json entry = {{"layer", layer_name(label.layer)},
                            {"x", label.position.x},
                            {"y", label.position.y},
                            {"text", label.text}};
        text << (i == 0 ? "\n" : ",\n") << "  " << entry.dump();
    }
    text << (cell.labels.empty() ? "]" : "\n ]") << "\n}\n";

    auto out = open_output(path, std::ios::out);
    out << text.str();
    finish_output(out, path);
}

}  // namespace amber::gds
