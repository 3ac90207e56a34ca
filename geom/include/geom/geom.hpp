// ----------------------------------------------------------------------------
// geom.hpp    shapes, layers and cells of the geometry core
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace geom {

// Coordinates are whole nanometres; the kit's manufacturing grid is 5 nm.
using Coord = int;
constexpr Coord grid_nm = 5;

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

Coord um(double value);
std::string format_um(Coord value);

struct Point {
    Coord x = 0;
    Coord y = 0;
};

struct Rect {
    Coord x0 = 0;
    Coord y0 = 0;
    Coord x1 = 0;
    Coord y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
};

Rect rect_um(double x0, double y0, double x1, double y1);

struct Polygon {
    std::vector<Point> points;
};

Polygon to_polygon(const Rect& rect);

// ----------------------------------------------------------------------------
// Layers
// ----------------------------------------------------------------------------

struct Purpose {
    int layer = -1;
    int datatype = -1;
    bool exists() const { return layer >= 0; }
};

struct Layer {
    std::string name;
    Purpose drawing;
    Purpose label;
    Purpose pin;
    std::string magic;
};

const std::vector<Layer>& layers();
const Layer& layer(const std::string& name);

// ----------------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------------

struct Shape {
    std::string layer;
    Polygon polygon;
    std::string net;
};

struct Label {
    std::string text;
    std::string layer;
    Rect box;
};

struct Pin {
    std::string name;
    std::string direction;
    std::string use;
    bool abutment = false;
};

class Cell {
public:
    Cell(std::string name, Rect boundary);

    void add(const std::string& layer_name, const Rect& rect, const std::string& net = "");
    void add(const std::string& layer_name, const Polygon& polygon, const std::string& net = "");
    void label(const std::string& text, const std::string& layer_name, const Rect& box);
    void pin(const Pin& pin);

    const std::string& name() const { return name_; }
    const Rect& boundary() const { return boundary_; }
    const std::vector<Shape>& shapes() const { return shapes_; }
    const std::vector<Label>& labels() const { return labels_; }
    const std::vector<Pin>& pins() const { return pins_; }

    std::string lef_class = "CORE";
    std::string site = "vudra_unit";
    std::string generator;

private:
    std::string name_;
    Rect boundary_;
    std::vector<Shape> shapes_;
    std::vector<Label> labels_;
    std::vector<Pin> pins_;
};

void check_grid(const Cell& cell);
std::vector<Pin> sorted_pins(const Cell& cell);

// ----------------------------------------------------------------------------
// Regions (Boolean operations through Boost.Polygon)
// ----------------------------------------------------------------------------

class Region {
public:
    Region();
    ~Region();
    Region(const Region& other);
    Region& operator=(const Region& other);

    static Region of(const Cell& cell, const std::string& layer_name, const std::string& net = "*");

    void insert(const Rect& rect);
    void insert(const Polygon& polygon);

    Region operator&(const Region& other) const;
    Region operator|(const Region& other) const;
    Region operator-(const Region& other) const;

    bool empty() const;
    std::vector<Rect> rects() const;
    std::vector<Polygon> polygons() const;

private:
    struct Impl;
    Impl* impl_;
};

// ----------------------------------------------------------------------------
// Writers
// ----------------------------------------------------------------------------

void write_gds(const Cell& cell, const std::string& path);
void write_mag(const Cell& cell, const std::string& path);
void write_lef(const Cell& cell, const std::string& path);
void write_site_lef(const std::string& site, Coord width, Coord height,
                    const std::string& generator, const std::string& path);

// ----------------------------------------------------------------------------
// Rule and device tables
// ----------------------------------------------------------------------------

double parse_number(const std::string& text, const std::string& where);

class RuleTable {
public:
    static RuleTable read(const std::string& path);

    Coord operator()(const std::string& rule) const;
    double value(const std::string& rule) const;
    const std::string& path() const { return path_; }

private:
    std::string path_;
    std::map<std::string, double> values_;
};

struct Device {
    std::string model;
    Coord width = 0;
    Coord length = 0;
};

class DeviceTable {
public:
    static DeviceTable read(const std::string& path);

    const Device& find(const std::string& model, Coord width, Coord length) const;
    const std::vector<Device>& devices() const { return devices_; }

private:
    std::string path_;
    std::vector<Device> devices_;
};

}  // namespace geom
