// ----------------------------------------------------------------------------
// gds_writer.cpp    GDSII stream writer
// ----------------------------------------------------------------------------
#include "geom/geom.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>

namespace geom {

namespace {

// record types and data types of the stream format
enum : std::uint16_t {
    HEADER = 0x0002, BGNLIB = 0x0102, LIBNAME = 0x0206, UNITS = 0x0305,
    ENDLIB = 0x0400, BGNSTR = 0x0502, STRNAME = 0x0606, ENDSTR = 0x0700,
    BOUNDARY = 0x0800, TEXT = 0x0C00, LAYER = 0x0D02, DATATYPE = 0x0E02,
    XY = 0x1003, ENDEL = 0x1100, TEXTTYPE = 0x1602, PRESENTATION = 0x1701,
    STRING = 0x1906, STRANS = 0x1A01, MAG = 0x1B05,
};

class Stream {
public:
    explicit Stream(const std::string& path) : file_(path, std::ios::binary)
    {
        if (!file_)
            throw Error("cannot write " + path);
    }

    void record(std::uint16_t type, const std::vector<std::uint8_t>& data = {})
    {
        std::size_t length = data.size() + 4;
        if (length > 0xFFFF)
            throw Error("GDS record too long");
        put16(static_cast<std::uint16_t>(length));
        put16(type);
        file_.write(reinterpret_cast<const char*>(data.data()), static_cast<std::streamsize>(data.size()));
    }

    void int16s(std::uint16_t type, const std::vector<int>& values)
    {
        std::vector<std::uint8_t> data;
        for (int value : values) {
            data.push_back(static_cast<std::uint8_t>((value >> 8) & 0xFF));
            data.push_back(static_cast<std::uint8_t>(value & 0xFF));
        }
        record(type, data);
    }

    void int32s(std::uint16_t type, const std::vector<Coord>& values)
    {
        std::vector<std::uint8_t> data;
        for (Coord value : values) {
            auto bits = static_cast<std::uint32_t>(value);
            for (int shift = 24; shift >= 0; shift -= 8)
                data.push_back(static_cast<std::uint8_t>((bits >> shift) & 0xFF));
        }
        record(type, data);
    }

    void reals(std::uint16_t type, const std::vector<double>& values)
    {
        std::vector<std::uint8_t> data;
        for (double value : values) {
            std::uint64_t bits = real8(value);
            for (int shift = 56; shift >= 0; shift -= 8)
                data.push_back(static_cast<std::uint8_t>((bits >> shift) & 0xFF));
        }
        record(type, data);
    }

    void text(std::uint16_t type, const std::string& value)
    {
        std::vector<std::uint8_t> data(value.begin(), value.end());
        if (data.size() % 2)
            data.push_back(0);
        record(type, data);
    }

    void close()
    {
        file_.close();
        if (!file_)
            throw Error("writing the GDS file failed");
    }

private:
    void put16(std::uint16_t value)
    {
        char bytes[2] = {static_cast<char>(value >> 8), static_cast<char>(value & 0xFF)};
        file_.write(bytes, 2);
    }

    // excess-64 base-16 floating point of the stream format
    static std::uint64_t real8(double value)
    {
        if (value == 0.0)
            return 0;
        std::uint64_t sign = value < 0 ? 1 : 0;
        value = std::fabs(value);
        int exponent = 64;
        while (value >= 1.0) {
            value /= 16.0;
            ++exponent;
        }
        while (value < 1.0 / 16.0) {
            value *= 16.0;
            --exponent;
        }
        auto mantissa = static_cast<std::uint64_t>(std::llround(value * 72057594037927936.0));  // 2^56
        return (sign << 63) | (static_cast<std::uint64_t>(exponent) << 56) | mantissa;
    }

    std::ofstream file_;
};

void boundary(Stream& stream, const Purpose& purpose, const Polygon& polygon)
{
    stream.record(BOUNDARY);
    stream.int16s(LAYER, {purpose.layer});
    stream.int16s(DATATYPE, {purpose.datatype});
    std::vector<Coord> xy;
    for (const Point& point : polygon.points) {
        xy.push_back(point.x);
        xy.push_back(point.y);
    }
    xy.push_back(polygon.points.front().x);
    xy.push_back(polygon.points.front().y);
    stream.int32s(XY, xy);
    stream.record(ENDEL);
}

}  // namespace

void write_gds(const Cell& cell, const std::string& path)
{
    check_grid(cell);

    Stream stream(path);
    std::vector<int> dates(12, 0);
    stream.int16s(HEADER, {600});
    stream.int16s(BGNLIB, dates);
    stream.text(LIBNAME, cell.name());
    stream.reals(UNITS, {1e-3, 1e-9});
    stream.int16s(BGNSTR, dates);
    stream.text(STRNAME, cell.name());

    for (const Layer& entry : layers()) {
        Region region = Region::of(cell, entry.name);
        for (const Polygon& polygon : region.polygons())
            boundary(stream, entry.drawing, polygon);
    }

    for (const Label& label : cell.labels()) {
        const Layer& entry = layer(label.layer);
        if (entry.pin.exists())
            boundary(stream, entry.pin, to_polygon(label.box));
        stream.record(TEXT);
        stream.int16s(LAYER, {entry.label.layer});
        stream.int16s(TEXTTYPE, {entry.label.datatype});
        stream.int16s(PRESENTATION, {0x0005});
        stream.int16s(STRANS, {0});
        stream.reals(MAG, {0.1});
        Coord x = (label.box.x0 + label.box.x1) / 2 / grid_nm * grid_nm;
        Coord y = (label.box.y0 + label.box.y1) / 2 / grid_nm * grid_nm;
        stream.int32s(XY, {x, y});
        stream.text(STRING, label.text);
        stream.record(ENDEL);
    }

    stream.record(ENDSTR);
    stream.record(ENDLIB);
    stream.close();
}

}  // namespace geom
