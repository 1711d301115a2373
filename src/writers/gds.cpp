#include "writers/gds.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <limits>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace fitswing {

namespace {

// RECORD TYPES
// The record type in the high byte, the data type in the low byte.
namespace record {
constexpr std::uint16_t header = 0x0002;
constexpr std::uint16_t bgnlib = 0x0102;
constexpr std::uint16_t libname = 0x0206;
constexpr std::uint16_t units = 0x0305;
constexpr std::uint16_t endlib = 0x0400;
constexpr std::uint16_t bgnstr = 0x0502;
constexpr std::uint16_t strname = 0x0606;
constexpr std::uint16_t endstr = 0x0700;
constexpr std::uint16_t boundary = 0x0800;
constexpr std::uint16_t sref = 0x0A00;
constexpr std::uint16_t text = 0x0C00;
constexpr std::uint16_t layer = 0x0D02;
constexpr std::uint16_t datatype = 0x0E02;
constexpr std::uint16_t xy = 0x1003;
constexpr std::uint16_t endel = 0x1100;
constexpr std::uint16_t sname = 0x1206;
constexpr std::uint16_t texttype = 0x1602;
constexpr std::uint16_t string = 0x1906;
constexpr std::uint16_t strans = 0x1A01;
}  // namespace record

constexpr std::int16_t stream_version = 600;
constexpr std::uint16_t strans_reflect_x = 0x8000;
constexpr std::size_t max_record = 65534;  // longest even record, header included

// 2000-01-01 00:00:00, twice: the modification and the access time
const std::vector<std::int16_t> fixed_timestamps = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

class Stream {
public:
    explicit Stream(std::string context) : context_(std::move(context)) {}

    void empty_record(std::uint16_t type) { put_header(type, 0); }

    void int16_record(std::uint16_t type, const std::vector<std::int16_t>& values) {
        put_header(type, values.size() * 2);
        for (auto v : values)
            put_u16(static_cast<std::uint16_t>(v));
    }

    void uint16_record(std::uint16_t type, std::uint16_t value) {
        put_header(type, 2);
        put_u16(value);
    }

    void string_record(std::uint16_t type, const std::string& value) {
        std::size_t padded = value.size() + value.size() % 2;
        put_header(type, padded);
        bytes_ += value;
        if (padded != value.size())
            bytes_.push_back('\0');
    }

    void real_record(std::uint16_t type, const std::vector<double>& values) {
        put_header(type, values.size() * 8);
        for (auto v : values)
            put_real(v);
    }

    void xy_record(const std::vector<Point>& points) {
        put_header(record::xy, points.size() * 8);
        for (const auto& p : points) {
            put_i32(p.x);
            put_i32(p.y);
        }
    }

    void layer_records(Layer l, std::uint16_t second) {
        if (l.number < 0 || l.number > 65535 || l.datatype < 0 || l.datatype > 65535)
            throw std::invalid_argument(context_ + ": layer " + std::to_string(l.number) + "/" +
                                        std::to_string(l.datatype) + " does not fit a GDS layer record");
        uint16_record(record::layer, static_cast<std::uint16_t>(l.number));
        uint16_record(second, static_cast<std::uint16_t>(l.datatype));
    }

    void set_context(std::string context) { context_ = std::move(context); }
    const std::string& bytes() const { return bytes_; }

private:
    void put_header(std::uint16_t type, std::size_t data_length) {
        if (data_length > max_record - 4)
            throw std::invalid_argument(context_ + ": a record of " + std::to_string(data_length) +
                                        " bytes is longer than GDS allows");
        put_u16(static_cast<std::uint16_t>(data_length + 4));
        put_u16(type);
    }

    void put_u16(std::uint16_t v) {
        bytes_.push_back(static_cast<char>(v >> 8));
        bytes_.push_back(static_cast<char>(v & 0xFF));
    }

    void put_i32(Coord v) {
        if (v < std::numeric_limits<std::int32_t>::min() || v > std::numeric_limits<std::int32_t>::max())
            throw std::invalid_argument(context_ + ": coordinate " + std::to_string(v) +
                                        " nm is outside the 32-bit range of GDS");
        auto u = static_cast<std::uint32_t>(static_cast<std::int32_t>(v));
        for (int shift = 24; shift >= 0; shift -= 8)
            bytes_.push_back(static_cast<char>((u >> shift) & 0xFF));
    }

    // Excess-64 base-16 real: sign bit, 7-bit exponent, 56-bit mantissa in [1/16, 1).
    void put_real(double value) {
        std::uint64_t word = 0;
        if (value != 0.0) {
            if (!std::isfinite(value))
                throw std::invalid_argument(context_ + ": a GDS real must be finite");
            std::uint64_t sign = value < 0 ? 1 : 0;
            double magnitude = std::fabs(value);
            int exponent = 64;
            while (magnitude >= 1.0) {
                magnitude /= 16.0;
                ++exponent;
            }
            while (magnitude < 1.0 / 16.0) {
                magnitude *= 16.0;
                --exponent;
            }
            if (exponent < 0 || exponent > 127)
                throw std::invalid_argument(context_ + ": real " + std::to_string(value) +
                                            " is outside the GDS range");
            auto mantissa = static_cast<std::uint64_t>(std::llround(std::ldexp(magnitude, 56)));
            word = (sign << 63) | (static_cast<std::uint64_t>(exponent) << 56) | mantissa;
        }
        for (int shift = 56; shift >= 0; shift -= 8)
            bytes_.push_back(static_cast<char>((word >> shift) & 0xFF));
    }

    std::string context_;
    std::string bytes_;
};

std::vector<Point> closed(std::vector<Point> points) {
    points.push_back(points.front());
    return points;
}

void write_structure(Stream& stream, const Cell& cell) {
    if (cell.name.empty())
        throw std::invalid_argument("GDS: a cell needs a name");
    stream.set_context("GDS cell " + cell.name);

    stream.int16_record(record::bgnstr, fixed_timestamps);
    stream.string_record(record::strname, cell.name);

    // BOXES
    for (const auto& s : cell.shapes) {
        const Box& b = s.box;
        stream.empty_record(record::boundary);
        stream.layer_records(s.layer, record::datatype);
        stream.xy_record({{b.x1, b.y1}, {b.x2, b.y1}, {b.x2, b.y2}, {b.x1, b.y2}, {b.x1, b.y1}});
        stream.empty_record(record::endel);
    }

    // POLYGONS
    for (const auto& p : cell.polygons) {
        if (p.polygon.points.size() < 3)
            throw std::invalid_argument("GDS cell " + cell.name + ": a polygon needs three points");
        stream.empty_record(record::boundary);
        stream.layer_records(p.layer, record::datatype);
        stream.xy_record(closed(p.polygon.points));
        stream.empty_record(record::endel);
    }

    // LABELS
    for (const auto& l : cell.labels) {
        stream.empty_record(record::text);
        stream.layer_records(l.layer, record::texttype);
        stream.xy_record({l.position});
        stream.string_record(record::string, l.text);
        stream.empty_record(record::endel);
    }

    // INSTANCES
    for (const auto& i : cell.instances) {
        stream.empty_record(record::sref);
        stream.string_record(record::sname, i.cell);
        stream.uint16_record(record::strans, i.mirror_x ? strans_reflect_x : 0);
        stream.xy_record({i.origin});
        stream.empty_record(record::endel);
    }

    stream.empty_record(record::endstr);
}

std::string gds_bytes(const std::string& library_name, const std::vector<Cell>& cells) {
    Stream stream("GDS library " + library_name);
    stream.int16_record(record::header, {stream_version});
    stream.int16_record(record::bgnlib, fixed_timestamps);
    stream.string_record(record::libname, library_name);
    stream.real_record(record::units, {1e-3, 1e-9});  // database unit in user units, then in metres

    for (const auto& cell : cells)
        write_structure(stream, cell);

    stream.empty_record(record::endlib);
    return stream.bytes();
}

}  // namespace

void write_gds(std::ostream& out, const std::string& library_name, const std::vector<Cell>& cells) {
    std::string bytes = gds_bytes(library_name, cells);
    out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    if (!out)
        throw std::runtime_error("GDS library " + library_name + ": the stream could not be written");
}

void write_gds_file(const std::string& path, const std::string& library_name, const std::vector<Cell>& cells) {
    // The whole stream is made before the file is opened, so that a refused cell leaves no file behind.
    std::string bytes = gds_bytes(library_name, cells);

    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    if (!out)
        throw std::runtime_error("cannot open " + path + " for writing");
    out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

}  // namespace fitswing
