// ----------------------------------------------------------------------------
// cell.cpp    units, layer table and cell container
// ----------------------------------------------------------------------------
#include "geom/geom.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>

namespace geom {

Coord um(double value)
{
    double nm = value * 1000.0;
    double whole = std::round(nm);
    if (std::fabs(nm - whole) > 1e-6)
        throw Error("coordinate " + std::to_string(value) + " um is not a whole nanometre");
    return static_cast<Coord>(whole);
}

std::string format_um(Coord value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", value / 1000.0);
    return text;
}

Rect rect_um(double x0, double y0, double x1, double y1)
{
    return Rect{um(x0), um(y0), um(x1), um(y1)};
}

Polygon to_polygon(const Rect& rect)
{
    return Polygon{{{rect.x0, rect.y0}, {rect.x1, rect.y0}, {rect.x1, rect.y1}, {rect.x0, rect.y1}}};
}

// ----------------------------------------------------------------------------
// Layer table
// ----------------------------------------------------------------------------

const std::vector<Layer>& layers()
{
    // name          drawing     label      pin         magic
    static const std::vector<Layer> table = {
        {"nwell",      {64, 20},  {64, 5},   {64, 16},  "nwell"},
        {"pwell",      {64, 44},  {64, 59},  {122, 16}, "pwell"},
        {"diff",       {65, 20},  {65, 6},   {65, 16},  "diff"},
        {"tap",        {65, 44},  {},        {},        "tap"},
        {"poly",       {66, 20},  {66, 5},   {66, 16},  "poly"},
        {"licon",      {66, 44},  {},        {},        "licon"},
        {"npc",        {95, 20},  {},        {},        "npc"},
        {"li1",        {67, 20},  {67, 5},   {67, 16},  "locali"},
        {"mcon",       {67, 44},  {},        {},        "viali"},
        {"met1",       {68, 20},  {68, 5},   {68, 16},  "metal1"},
        {"nsdm",       {93, 44},  {},        {},        "nsdm"},
        {"psdm",       {94, 20},  {},        {},        "psdm"},
        {"hvtp",       {78, 44},  {},        {},        "hvtp"},
        {"areaid.sc",  {81, 4},   {},        {},        "stdcell"},
        {"prBoundary", {235, 4},  {},        {},        "boundary"},
    };
    return table;
}

const Layer& layer(const std::string& name)
{
    for (const Layer& entry : layers())
        if (entry.name == name)
            return entry;
    throw Error("unknown layer '" + name + "'");
}

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

Cell::Cell(std::string name, Rect boundary) : name_(std::move(name)), boundary_(boundary)
{
    if (boundary_.width() <= 0 || boundary_.height() <= 0)
        throw Error("cell " + name_ + " has an empty boundary");
}

void Cell::add(const std::string& layer_name, const Rect& rect, const std::string& net)
{
    if (rect.width() <= 0 || rect.height() <= 0)
        throw Error("empty rectangle on " + layer_name + " in " + name_);
    add(layer_name, to_polygon(rect), net);
}

void Cell::add(const std::string& layer_name, const Polygon& polygon, const std::string& net)
{
    layer(layer_name);
    if (polygon.points.size() < 3)
        throw Error("polygon with fewer than three points on " + layer_name + " in " + name_);
    shapes_.push_back(Shape{layer_name, polygon, net});
}

void Cell::label(const std::string& text, const std::string& layer_name, const Rect& box)
{
    if (!layer(layer_name).label.exists())
        throw Error("layer " + layer_name + " takes no labels");
    labels_.push_back(Label{text, layer_name, box});
}

void Cell::pin(const Pin& pin)
{
    pins_.push_back(pin);
}

std::vector<Pin> sorted_pins(const Cell& cell)
{
    std::vector<Pin> pins = cell.pins();
    std::sort(pins.begin(), pins.end(), [](const Pin& a, const Pin& b) { return a.name < b.name; });
    return pins;
}

void check_grid(const Cell& cell)
{
    auto check = [&](Coord value, const std::string& where) {
        if (value % grid_nm != 0)
            throw Error("off-grid coordinate " + format_um(value) + " um on " + where + " in " +
                        cell.name() + " (grid " + std::to_string(grid_nm) + " nm)");
    };
    const Rect& box = cell.boundary();
    for (Coord value : {box.x0, box.y0, box.x1, box.y1})
        check(value, "the boundary");
    for (const Shape& shape : cell.shapes()) {
        layer(shape.layer);
        for (const Point& point : shape.polygon.points) {
            check(point.x, shape.layer);
            check(point.y, shape.layer);
        }
    }
    for (const Label& label : cell.labels()) {
        layer(label.layer);
        for (Coord value : {label.box.x0, label.box.y0, label.box.x1, label.box.y1})
            check(value, "label " + label.text);
    }
}

}  // namespace geom
