#include "gds.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <limits>
#include <stdexcept>
#include <string>
#include <system_error>
#include <vector>

namespace ixsel {

namespace {

// record types with their data type in the low byte
enum class Record : std::uint16_t {
    header = 0x0002,
    bgnlib = 0x0102,
    libname = 0x0206,
    units = 0x0305,
    endlib = 0x0400,
    bgnstr = 0x0502,
    strname = 0x0606,
    endstr = 0x0700,
    boundary = 0x0800,
    text = 0x0C00,
    layer = 0x0D02,
    datatype = 0x0E02,
    xy = 0x1003,
    endel = 0x1100,
    texttype = 0x1602,
    string = 0x1906,
};

// Dates of BGNLIB and BGNSTR are fixed at 1970-01-01 00:00:00, so that every build writes the same bytes.
constexpr std::int16_t fixed_dates[12] = {1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0};

constexpr std::size_t max_record = 0xFFFF;

class Stream {
public:
    std::vector<std::uint8_t> bytes;

    void record(Record type, const std::vector<std::uint8_t>& data = {}) {
        std::size_t length = data.size() + 4;
        if (length > max_record) throw std::runtime_error("GDS record longer than 65535 bytes");
        put16(static_cast<std::uint16_t>(length));
        put16(static_cast<std::uint16_t>(type));
        bytes.insert(bytes.end(), data.begin(), data.end());
    }

    void int16s(Record type, const std::vector<std::int16_t>& values) {
        std::vector<std::uint8_t> data;
        for (auto value : values) append16(data, static_cast<std::uint16_t>(value));
        record(type, data);
    }

    void int32s(Record type, const std::vector<std::int32_t>& values) {
        std::vector<std::uint8_t> data;
        for (auto value : values) {
            auto word = static_cast<std::uint32_t>(value);
            for (int shift = 24; shift >= 0; shift -= 8) data.push_back(static_cast<std::uint8_t>(word >> shift));
        }
        record(type, data);
    }

    void reals(Record type, const std::vector<double>& values) {
        std::vector<std::uint8_t> data;
        for (auto value : values) {
            std::uint64_t word = gds_real(value);
            for (int shift = 56; shift >= 0; shift -= 8) data.push_back(static_cast<std::uint8_t>(word >> shift));
        }
        record(type, data);
    }

    // ASCII, padded with a NUL to an even length
    void ascii(Record type, const std::string& text) {
        std::vector<std::uint8_t> data(text.begin(), text.end());
        if (data.size() % 2) data.push_back(0);
        record(type, data);
    }

    // Excess-64 real: sign bit, 7-bit base-16 exponent, 56-bit fraction.
    static std::uint64_t gds_real(double value) {
        if (value == 0) return 0;
        if (!std::isfinite(value)) throw std::runtime_error("GDS real that is not finite");
        std::uint64_t sign = value < 0 ? 1 : 0;
        double fraction = std::fabs(value);
        int exponent = 64;
        while (fraction >= 1) {
            fraction /= 16;
            ++exponent;
        }
        while (fraction < 1.0 / 16) {
            fraction *= 16;
            --exponent;
        }
        if (exponent < 0 || exponent > 127) throw std::runtime_error("GDS real out of range");
        // A double has 53 significant bits and the fraction is at least 2^-4, so this product is exact.
        auto mantissa = static_cast<std::uint64_t>(std::ldexp(fraction, 56));
        return (sign << 63) | (static_cast<std::uint64_t>(exponent) << 56) | mantissa;
    }

private:
    static void append16(std::vector<std::uint8_t>& data, std::uint16_t value) {
        data.push_back(static_cast<std::uint8_t>(value >> 8));
        data.push_back(static_cast<std::uint8_t>(value));
    }
    void put16(std::uint16_t value) { append16(bytes, value); }
};

std::int32_t coordinate(Coord value, const Geometry& geometry) {
    if (value < std::numeric_limits<std::int32_t>::min() || value > std::numeric_limits<std::int32_t>::max())
        throw std::runtime_error(geometry.cell + ": coordinate " + std::to_string(value) + " nm does not fit GDS II");
    return static_cast<std::int32_t>(value);
}

std::int16_t gds_number(int value, Layer layer) {
    if (value < 0 || value > std::numeric_limits<std::int16_t>::max())
        throw std::runtime_error(std::string("layer ") + layer_kit_name(layer) + " has a number outside GDS II: " +
                                 std::to_string(value));
    return static_cast<std::int16_t>(value);
}

std::vector<std::uint8_t> stream_bytes(const Geometry& geometry, const RuleTable& rules) {
    if (geometry.cell.empty()) throw std::runtime_error("GDS of a geometry without a cell name");

    Stream out;
    out.int16s(Record::header, {600});
    out.int16s(Record::bgnlib, std::vector<std::int16_t>(std::begin(fixed_dates), std::end(fixed_dates)));
    out.ascii(Record::libname, "ixsel");
    out.reals(Record::units, {1e-3, 1e-9});
    out.int16s(Record::bgnstr, std::vector<std::int16_t>(std::begin(fixed_dates), std::end(fixed_dates)));
    out.ascii(Record::strname, geometry.cell);

    // shapes
    for (const auto& shape : geometry.shapes) {
        const Rect& r = shape.rect;
        if (!r.valid())
            throw std::runtime_error(geometry.cell + ": empty rectangle on " + layer_kit_name(shape.layer));
        LayerNumber number = rules.number(shape.layer);
        std::int32_t x0 = coordinate(r.x0, geometry), y0 = coordinate(r.y0, geometry);
        std::int32_t x1 = coordinate(r.x1, geometry), y1 = coordinate(r.y1, geometry);
        out.record(Record::boundary);
        out.int16s(Record::layer, {gds_number(number.layer, shape.layer)});
        out.int16s(Record::datatype, {gds_number(number.datatype, shape.layer)});
        out.int32s(Record::xy, {x0, y0, x1, y0, x1, y1, x0, y1, x0, y0});
        out.record(Record::endel);
    }

    // labels
    for (const auto& label : geometry.labels) {
        if (label.text.empty()) throw std::runtime_error(geometry.cell + ": empty label on " + layer_kit_name(label.layer));
        LayerNumber number = rules.number(label.layer);
        out.record(Record::text);
        out.int16s(Record::layer, {gds_number(number.layer, label.layer)});
        out.int16s(Record::texttype, {gds_number(number.datatype, label.layer)});
        out.int32s(Record::xy, {coordinate(label.x, geometry), coordinate(label.y, geometry)});
        out.ascii(Record::string, label.text);
        out.record(Record::endel);
    }

    out.record(Record::endstr);
    out.record(Record::endlib);
    return out.bytes;
}

}  // namespace

void write_gds(const Geometry& geometry, const RuleTable& rules, const std::filesystem::path& path) {
    std::vector<std::uint8_t> bytes = stream_bytes(geometry, rules);

    std::error_code error;
    if (path.has_parent_path()) {
        std::filesystem::create_directories(path.parent_path(), error);
        if (error) throw std::runtime_error("cannot create folder " + path.parent_path().string() + ": " + error.message());
    }

    // Write under a temporary name and rename, so that a failed write leaves no partial stream at PATH.
    std::filesystem::path partial = path;
    partial += ".partial";
    {
        std::ofstream out(partial, std::ios::binary | std::ios::trunc);
        if (out) out.write(reinterpret_cast<const char*>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
        if (out) out.close();
        if (!out) {
            std::filesystem::remove(partial, error);
            throw std::runtime_error("cannot write " + path.string());
        }
    }
    std::filesystem::rename(partial, path, error);
    if (error) {
        std::filesystem::remove(partial, error);
        throw std::runtime_error("cannot write " + path.string() + ": " + error.message());
    }
}

}  // namespace ixsel
