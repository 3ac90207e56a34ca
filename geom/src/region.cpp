// ----------------------------------------------------------------------------
// region.cpp    Boolean operations through Boost.Polygon
// ----------------------------------------------------------------------------
#include "geom/geom.hpp"

#include <boost/polygon/polygon.hpp>

namespace gtl = boost::polygon;

namespace geom {

using PolygonSet = gtl::polygon_90_set_data<Coord>;
using GtlPolygon = gtl::polygon_90_data<Coord>;
using GtlPolygonOut = gtl::polygon_90_data<Coord>;
using GtlRect = gtl::rectangle_data<Coord>;
using GtlPoint = gtl::point_data<Coord>;

struct Region::Impl {
    PolygonSet set;
};

Region::Region() : impl_(new Impl) {}
Region::~Region() { delete impl_; }
Region::Region(const Region& other) : impl_(new Impl(*other.impl_)) {}

Region& Region::operator=(const Region& other)
{
    if (this != &other)
        *impl_ = *other.impl_;
    return *this;
}

Region Region::of(const Cell& cell, const std::string& layer_name, const std::string& net)
{
    Region region;
    for (const Shape& shape : cell.shapes())
        if (shape.layer == layer_name && (net == "*" || shape.net == net))
            region.insert(shape.polygon);
    return region;
}

void Region::insert(const Rect& rect)
{
    impl_->set.insert(GtlRect(rect.x0, rect.y0, rect.x1, rect.y1));
}

void Region::insert(const Polygon& polygon)
{
    std::vector<GtlPoint> points;
    for (std::size_t i = 0; i < polygon.points.size(); ++i) {
        const Point& here = polygon.points[i];
        const Point& next = polygon.points[(i + 1) % polygon.points.size()];
        if (here.x != next.x && here.y != next.y)
            throw Error("a polygon edge is not horizontal or vertical");
        points.emplace_back(here.x, here.y);
    }
    GtlPolygon shape;
    shape.set(points.begin(), points.end());
    impl_->set.insert(shape);
}

Region Region::operator&(const Region& other) const
{
    using namespace gtl::operators;
    Region result;
    result.impl_->set = impl_->set & other.impl_->set;
    return result;
}

Region Region::operator|(const Region& other) const
{
    using namespace gtl::operators;
    Region result;
    result.impl_->set = impl_->set | other.impl_->set;
    return result;
}

Region Region::operator-(const Region& other) const
{
    using namespace gtl::operators;
    Region result;
    result.impl_->set = impl_->set - other.impl_->set;
    return result;
}

bool Region::empty() const
{
    return impl_->set.empty() || rects().empty();
}

std::vector<Rect> Region::rects() const
{
    std::vector<GtlRect> pieces;
    gtl::get_rectangles(pieces, impl_->set);
    std::vector<Rect> result;
    for (const GtlRect& piece : pieces)
        result.push_back(Rect{gtl::xl(piece), gtl::yl(piece), gtl::xh(piece), gtl::yh(piece)});
    return result;
}

std::vector<Polygon> Region::polygons() const
{
    std::vector<GtlPolygonOut> pieces;
    impl_->set.get(pieces);
    std::vector<Polygon> result;
    for (const GtlPolygonOut& piece : pieces) {
        Polygon polygon;
        for (auto point = piece.begin(); point != piece.end(); ++point)
            polygon.points.push_back(Point{gtl::x(*point), gtl::y(*point)});
        result.push_back(polygon);
    }
    return result;
}

}  // namespace geom
