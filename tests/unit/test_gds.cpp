#include <algorithm>
#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

#include <catch2/catch_test_macros.hpp>

#include "writers/gds.hpp"

using namespace fitswing;
namespace fs = std::filesystem;

namespace {

// RECORD TYPES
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

constexpr std::int64_t int32_max = std::numeric_limits<std::int32_t>::max();
constexpr std::int64_t int32_min = std::numeric_limits<std::int32_t>::min();

struct Record {
    std::uint16_t type = 0;
    std::string data;  // without the four header bytes
};

Cell named(const std::string& name) {
    Cell cell;
    cell.name = name;
    return cell;
}

std::uint16_t u16(const std::string& bytes, std::size_t at) {
    return static_cast<std::uint16_t>((static_cast<unsigned char>(bytes[at]) << 8) |
                                      static_cast<unsigned char>(bytes[at + 1]));
}

std::int16_t i16(const std::string& bytes, std::size_t at) { return static_cast<std::int16_t>(u16(bytes, at)); }

std::int32_t i32(const std::string& bytes, std::size_t at) {
    std::uint32_t u = (std::uint32_t{u16(bytes, at)} << 16) | u16(bytes, at + 2);
    return static_cast<std::int32_t>(u);
}

double real8(const std::string& bytes, std::size_t at) {
    auto first = static_cast<unsigned char>(bytes[at]);
    std::uint64_t mantissa = 0;
    for (std::size_t i = 1; i < 8; ++i)
        mantissa = (mantissa << 8) | static_cast<unsigned char>(bytes[at + i]);
    double value = std::ldexp(static_cast<double>(mantissa), -56) * std::pow(16.0, (first & 0x7F) - 64);
    return (first & 0x80) ? -value : value;
}

std::vector<Record> parse(const std::string& bytes) {
    std::vector<Record> records;
    std::size_t at = 0;
    while (at < bytes.size()) {
        REQUIRE(at + 4 <= bytes.size());
        std::uint16_t length = u16(bytes, at);
        REQUIRE(length >= 4);
        REQUIRE(length % 2 == 0);
        REQUIRE(at + length <= bytes.size());
        records.push_back({u16(bytes, at + 2), bytes.substr(at + 4, length - 4)});
        at += length;
    }
    return records;
}

std::vector<std::uint16_t> types(const std::vector<Record>& records) {
    std::vector<std::uint16_t> found;
    for (const auto& r : records)
        found.push_back(r.type);
    return found;
}

std::vector<Point> points(const Record& r) {
    REQUIRE(r.type == xy);
    REQUIRE(r.data.size() % 8 == 0);
    std::vector<Point> found;
    for (std::size_t at = 0; at < r.data.size(); at += 8)
        found.push_back({i32(r.data, at), i32(r.data, at + 4)});
    return found;
}

// The records of one element, from its opening record to its ENDEL.
std::vector<Record> element(const std::vector<Record>& records, std::uint16_t opening, int occurrence = 0) {
    for (std::size_t i = 0; i < records.size(); ++i) {
        if (records[i].type != opening || occurrence-- > 0)
            continue;
        std::vector<Record> found;
        for (std::size_t j = i; j < records.size(); ++j) {
            found.push_back(records[j]);
            if (records[j].type == endel)
                return found;
        }
    }
    FAIL("no element of type " << opening);
    return {};
}

std::string gds(const std::vector<Cell>& cells, const std::string& library = "fitswing") {
    std::ostringstream out;
    write_gds(out, library, cells);
    return out.str();
}

Cell probe_cell() {
    Cell cell = named("fs_probe");
    cell.add({8, 0}, {0, -220, 1440, 220}, "VSS");
    cell.add({5, 0}, Polygon{{{100, 200}, {300, 200}, {300, 500}, {200, 500}}});
    cell.label({8, 25}, "VSS", {720, -5});
    cell.instances.push_back({"fs_sub", {480, 3780}, true});
    cell.instances.push_back({"fs_sub", {960, 0}, false});
    return cell;
}

fs::path scratch_folder() {
    fs::path folder = fs::temp_directory_path() / ("fitswing_unit_gds_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    return folder;
}

std::string file_bytes(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    return {std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
}

}  // namespace

TEST_CASE("the same cells give the same bytes", "[gds]") {
    std::string first = gds({probe_cell()});
    std::string second = gds({probe_cell()});
    CHECK(first == second);
    CHECK_FALSE(first.empty());
}

TEST_CASE("record sequence of a library", "[gds]") {
    auto records = parse(gds({probe_cell()}));
    std::vector<std::uint16_t> expected = {
        header, bgnlib, libname, units,                     // library
        bgnstr, strname,                                    // structure
        boundary, layer, datatype, xy, endel,               // box
        boundary, layer, datatype, xy, endel,               // polygon
        text, layer, texttype, xy, string, endel,           // label
        sref, sname, strans, xy, endel,                     // mirrored instance
        sref, sname, strans, xy, endel,                     // plain instance
        endstr, endlib};
    CHECK(types(records) == expected);
}

TEST_CASE("record lengths", "[gds]") {
    auto records = parse(gds({probe_cell()}));
    REQUIRE(records.size() > 10);
    CHECK(records[0].data.size() == 2);   // HEADER
    CHECK(records[1].data.size() == 24);  // BGNLIB
    CHECK(records[2].data.size() == 8);   // LIBNAME "fitswing"
    CHECK(records[3].data.size() == 16);  // UNITS
    CHECK(records[4].data.size() == 24);  // BGNSTR
    CHECK(records[5].data.size() == 8);   // STRNAME "fs_probe"
    CHECK(records[6].data.empty());       // BOUNDARY
    CHECK(records[7].data.size() == 2);   // LAYER
    CHECK(records[8].data.size() == 2);   // DATATYPE
    CHECK(records[9].data.size() == 40);  // XY, five points
    CHECK(records[10].data.empty());      // ENDEL
    CHECK(records.back().data.empty());   // ENDLIB
}

TEST_CASE("stream version and fixed timestamps", "[gds]") {
    auto records = parse(gds({probe_cell()}));
    CHECK(i16(records[0].data, 0) == 600);

    const std::vector<std::int16_t> fixed = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};
    for (auto opening : {bgnlib, bgnstr}) {
        auto found = std::find_if(records.begin(), records.end(), [&](const Record& r) { return r.type == opening; });
        REQUIRE(found != records.end());
        std::vector<std::int16_t> stamps;
        for (std::size_t at = 0; at < found->data.size(); at += 2)
            stamps.push_back(i16(found->data, at));
        CHECK(stamps == fixed);
    }
}

TEST_CASE("units decode to a 1 nm database unit and a 1 um user unit", "[gds]") {
    auto records = parse(gds({probe_cell()}));
    const Record& r = records[3];
    REQUIRE(r.type == units);
    CHECK(real8(r.data, 0) == 1e-3);
    CHECK(real8(r.data, 8) == 1e-9);

    // the same reals that other GDS writers give for these units
    const std::string expected("\x3E\x41\x89\x37\x4B\xC6\xA7\xF0\x39\x44\xB8\x2F\xA0\x9B\x5A\x54", 16);
    CHECK(r.data == expected);
}

TEST_CASE("a box becomes a closed boundary of five points", "[gds]") {
    auto records = parse(gds({probe_cell()}));
    auto box = element(records, boundary, 0);
    REQUIRE(box.size() == 5);
    CHECK(u16(box[1].data, 0) == 8);
    CHECK(u16(box[2].data, 0) == 0);
    std::vector<Point> expected = {{0, -220}, {1440, -220}, {1440, 220}, {0, 220}, {0, -220}};
    CHECK(points(box[3]) == expected);
}

TEST_CASE("a polygon becomes a closed boundary", "[gds]") {
    auto records = parse(gds({probe_cell()}));
    auto polygon = element(records, boundary, 1);
    REQUIRE(polygon.size() == 5);
    CHECK(u16(polygon[1].data, 0) == 5);
    CHECK(u16(polygon[2].data, 0) == 0);
    std::vector<Point> expected = {{100, 200}, {300, 200}, {300, 500}, {200, 500}, {100, 200}};
    CHECK(points(polygon[3]) == expected);
}

TEST_CASE("a label becomes TEXT with its datatype as TEXTTYPE", "[gds]") {
    auto records = parse(gds({probe_cell()}));
    auto label = element(records, text);
    REQUIRE(label.size() == 6);
    CHECK(label[1].type == layer);
    CHECK(u16(label[1].data, 0) == 8);
    CHECK(label[2].type == texttype);
    CHECK(u16(label[2].data, 0) == 25);
    CHECK(points(label[3]) == std::vector<Point>{{720, -5}});
    CHECK(label[4].type == string);
    CHECK(label[4].data == std::string("VSS\0", 4));
}

TEST_CASE("an instance becomes SREF with its reflection in STRANS", "[gds]") {
    auto records = parse(gds({probe_cell()}));
    auto mirrored = element(records, sref, 0);
    REQUIRE(mirrored.size() == 5);
    CHECK(mirrored[1].data == "fs_sub");
    CHECK(u16(mirrored[2].data, 0) == 0x8000);
    CHECK(points(mirrored[3]) == std::vector<Point>{{480, 3780}});

    auto plain = element(records, sref, 1);
    REQUIRE(plain.size() == 5);
    CHECK(u16(plain[2].data, 0) == 0);
    CHECK(points(plain[3]) == std::vector<Point>{{960, 0}});
}

TEST_CASE("strings of odd length end in one NUL", "[gds]") {
    Cell cell = named("fs_odd");
    cell.label({8, 25}, "A", {0, 0});
    auto records = parse(gds({cell}, "fsx"));
    CHECK(records[2].data == std::string("fsx\0", 4));
    CHECK(records[5].data == "fs_odd");
    CHECK(element(records, text)[4].data == std::string("A\0", 2));
}

TEST_CASE("one structure per cell", "[gds]") {
    Cell second = named("fs_second");
    second.add({10, 0}, {0, 0, 200, 200});
    auto records = parse(gds({probe_cell(), second}));
    std::vector<std::string> names;
    for (const auto& r : records)
        if (r.type == strname)
            names.push_back(r.data);
    CHECK(names == std::vector<std::string>{"fs_probe", std::string("fs_second\0", 10)});
    auto sequence = types(records);
    CHECK(std::count(sequence.begin(), sequence.end(), endstr) == 2);
}

TEST_CASE("coordinates must fit 32 bits", "[gds]") {
    Cell inside = named("fs_edge");
    inside.add({8, 0}, {int32_min, int32_min, int32_max, int32_max});
    inside.label({8, 25}, "A", {int32_max, int32_min});
    auto records = parse(gds({inside}));
    std::vector<Point> corners = {{int32_min, int32_min}, {int32_max, int32_min}, {int32_max, int32_max},
                                  {int32_min, int32_max}, {int32_min, int32_min}};
    CHECK(points(element(records, boundary)[3]) == corners);

    Cell box_past = named("fs_edge");
    box_past.add({8, 0}, {0, 0, int32_max + 1, 100});
    CHECK_THROWS_AS(gds({box_past}), std::invalid_argument);

    Cell polygon_past = named("fs_edge");
    polygon_past.add({8, 0}, Polygon{{{0, 0}, {100, int32_min - 1}, {0, 100}}});
    CHECK_THROWS_AS(gds({polygon_past}), std::invalid_argument);

    Cell label_past = named("fs_edge");
    label_past.label({8, 25}, "A", {int32_max + 1, 0});
    CHECK_THROWS_AS(gds({label_past}), std::invalid_argument);

    Cell instance_past = named("fs_edge");
    instance_past.instances.push_back({"fs_sub", {0, int32_min - 1}, false});
    CHECK_THROWS_AS(gds({instance_past}), std::invalid_argument);
}

TEST_CASE("layer numbers must fit 16 bits", "[gds]") {
    Cell inside = named("fs_layers");
    inside.add({65535, 65535}, {0, 0, 100, 100});
    CHECK_NOTHROW(gds({inside}));

    Cell past = named("fs_layers");
    past.add({65536, 0}, {0, 0, 100, 100});
    CHECK_THROWS_AS(gds({past}), std::invalid_argument);

    Cell negative = named("fs_layers");
    negative.label({8, -1}, "A", {0, 0});
    CHECK_THROWS_AS(gds({negative}), std::invalid_argument);
}

TEST_CASE("the file writer gives the stream bytes", "[gds]") {
    fs::path folder = scratch_folder();
    fs::path path = folder / "fs_probe.gds";
    write_gds_file(path.string(), "fitswing", {probe_cell()});
    CHECK(file_bytes(path) == gds({probe_cell()}));
    fs::remove_all(folder);
}

TEST_CASE("the file writer refuses a path that cannot be written", "[gds]") {
    fs::path folder = scratch_folder();
    fs::path missing = folder / "no_such_folder" / "fs_probe.gds";
    CHECK_THROWS_AS(write_gds_file(missing.string(), "fitswing", {probe_cell()}), std::runtime_error);
    CHECK_THROWS_AS(write_gds_file(folder.string(), "fitswing", {probe_cell()}), std::runtime_error);
    fs::remove_all(folder);
}

TEST_CASE("a refused cell leaves no file behind", "[gds]") {
    fs::path folder = scratch_folder();
    fs::path path = folder / "fs_edge.gds";
    Cell past = named("fs_edge");
    past.add({8, 0}, {0, 0, int32_max + 1, 100});
    CHECK_THROWS_AS(write_gds_file(path.string(), "fitswing", {past}), std::invalid_argument);
    CHECK_FALSE(fs::exists(path));
    fs::remove_all(folder);
}

TEST_CASE("a failed stream is reported", "[gds]") {
    std::ostringstream out;
    out.setstate(std::ios::badbit);
    CHECK_THROWS_AS(write_gds(out, "fitswing", {probe_cell()}), std::runtime_error);
}
