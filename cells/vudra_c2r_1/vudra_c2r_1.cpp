// ----------------------------------------------------------------------------
// vudra_c2r_1.cpp    layout generator of the C-element with reset
// ----------------------------------------------------------------------------
#include "template/template.hpp"

using namespace vudra;

namespace {

// ----------------------------------------------------------------------------
// Placement, in nm
// ----------------------------------------------------------------------------

// n row: Y | nO | VGND ... nR | F | nB | N1 | nA | NY | nK | K | nKA | F | nKB | K
// p row: Y | pO2 | O1 | pO1 | VPWR | pR | NY | pB | M1 | pA | VPWR | pK | NY
constexpr Coord gate          = 150;
constexpr Coord long_gate     = 1000;

constexpr Coord y_contact     = 265;
constexpr Coord gate_out2     = 405;   // pO2 and nO
constexpr Coord gate_out1     = 765;   // pO1 only
constexpr Coord rail_contact  = 1055;  // VPWR above, VGND below
constexpr Coord gate_reset_p  = 1255;  // pR, long
constexpr Coord gate_reset_n  = 2105;  // nR, under the right end of pR
constexpr Coord ny_f_contact  = 2395;  // NY above, F below
constexpr Coord gate_b        = 2535;
constexpr Coord gate_a        = 2985;
constexpr Coord vpwr_ny       = 3275;  // VPWR above, NY below
constexpr Coord gate_y        = 3465;  // pK and nK, long
constexpr Coord ny_k_contact  = 4605;  // NY above, K below
constexpr Coord gate_keep_a   = 4745;
constexpr Coord f_contact     = 5035;
constexpr Coord gate_keep_b   = 5175;
constexpr Coord k_contact     = 5465;

// Diffusion. The output pfets are 1.10 um wide and the rest of the p row
// 0.55 um, so the wide part stops 75 nm short of the reset gate (poly.4).
using device_rows::ndiff_bottom;
using device_rows::pdiff_bottom;
constexpr Coord ndiff_top     = ndiff_bottom + 420;
constexpr Coord pdiff_narrow  = device_rows::narrow_top;
constexpr Coord pdiff_wide    = pdiff_bottom + 1100;

using device_rows::gate_licon;
using device_rows::nlicon_bottom;
using device_rows::plicon_bottom;

struct Builder {
    Cell& cell;
    const Context& context;

    Coord licon() const { return context.rules("licon.1"); }
    Coord li_end() const { return context.rules("li.5"); }

    void rect(const std::string& layer, Coord x0, Coord y0, Coord x1, Coord y1, const std::string& net = "")
    {
        cell.add(layer, Rect{x0, y0, x1, y1}, net);
    }

    // one licon at (x, y0) with li1 reaching from li_bottom to li_top
    void diff_contact(Coord x, Coord licon_bottom, Coord li_bottom, Coord li_top, const std::string& net)
    {
        const Coord half = licon() / 2;
        rect("licon", x - half, licon_bottom, x + half, licon_bottom + licon());
        rect("li1", x - half, std::min(li_bottom, licon_bottom - li_end()), x + half,
             std::max(li_top, licon_bottom + licon() + li_end()), net);
    }

    // a column of licons over the wide p diffusion
    void wide_contact(Coord x, const std::string& net, Coord li_top)
    {
        Rect li = contact_column(cell, context, x, pdiff_bottom, pdiff_wide, context.rules("licon.5c"), net);
        rect("li1", li.x0, li.y0, li.x1, std::max(li.y1, li_top), net);
    }

    // poly contact in the npc band, with an optional pad around it
    void gate_contact(Coord x, Coord li_bottom, Coord li_top, const std::string& net, bool pad = true)
    {
        const Coord half = licon() / 2;
        rect("licon", x - half, gate_licon, x + half, gate_licon + licon());
        if (pad) {
            const Coord side = context.rules("licon.8");
            const Coord end = context.rules("licon.8a");
            rect("poly", x - half - side, gate_licon - end, x + half + side, gate_licon + licon() + end);
        }
        rect("li1", x - half, std::min(li_bottom, gate_licon - li_end()), x + half,
             std::max(li_top, gate_licon + licon() + li_end()), net);
    }

    void mcon(Coord x, int track)
    {
        const Coord half = context.rules("ct.1") / 2;
        Coord y = row::track_y(track);
        rect("mcon", x - half, y - half, x + half, y + half);
    }

    // met1 along a track between two mcons
    void wire(int track, Coord x0, Coord x1, const std::string& net)
    {
        const Coord half = context.rules("ct.1") / 2;
        const Coord side = context.rules("met1.4");
        const Coord end = context.rules("met1.5");
        Coord y = row::track_y(track);
        mcon(x0, track);
        mcon(x1, track);
        rect("met1", x0 - half - end, y - half - side, x1 + half + end, y + half + side, net);
    }

    void device(const std::string& model, Coord width, Coord length)
    {
        context.devices.find(model, width, length);
    }
};

}  // namespace

static Cell build(const Context& context)
{
    Cell cell = make_cell("vudra_c2r_1", 12, "cells/vudra_c2r_1/vudra_c2r_1.cpp");
    draw_frame(cell, context, Implants::logic, true);
    draw_npc_band(cell, context);
    Builder b{cell, context};

    const std::string nfet = "sky130_fd_pr__nfet_01v8";
    const std::string pfet = "sky130_fd_pr__pfet_01v8_hvt";
    b.device(pfet, 1100, gate);
    b.device(pfet, 550, gate);
    b.device(pfet, 550, long_gate);
    b.device(nfet, 420, gate);
    b.device(nfet, 420, long_gate);

    const Coord half = b.licon() / 2;
    const Coord end = context.rules("licon.5c");
    const Coord side = context.rules("licon.5a");
    const Coord endcap = context.rules("poly.8");
    const Coord li_width = context.rules("li.1");
    const Coord zone_bottom = device_rows::zone_bottom(context);
    const Coord zone_top = device_rows::zone_top(context);
    const Coord n_low = ndiff_bottom - endcap;
    const Coord wide_high = pdiff_wide + endcap;
    const Coord narrow_high = pdiff_narrow + endcap;
    const Coord pad_top = gate_licon + b.licon() + context.rules("licon.8a");
    const Coord pad_bottom = gate_licon - context.rules("licon.8a");
    const Coord p_li_bottom = plicon_bottom - b.li_end();
    const Coord n_li_top = nlicon_bottom + b.licon() + b.li_end();

    // ------------------------------------------------------------------------
    // Output stage
    // ------------------------------------------------------------------------

    b.rect("diff", y_contact - half - side, ndiff_bottom, vpwr_ny + half + end, ndiff_top);
    b.rect("diff", y_contact - half - side, pdiff_bottom, gate_reset_p - context.rules("poly.4"), pdiff_wide);
    b.rect("poly", gate_out2, n_low, gate_out2 + gate, wide_high);
    b.rect("poly", gate_out1, pad_bottom, gate_out1 + gate, wide_high);

    // NY pad joins pO2, nO and pO1, and its li1 runs to tracks 1 and 6
    b.gate_contact(660, row::track_y(1) - half, row::track_y(6) + half, "NY");

    b.diff_contact(y_contact, nlicon_bottom + (end - side), nlicon_bottom, 0, "Y");
    b.wide_contact(y_contact, "Y", row::track_y(7) + half);
    signal_pin(cell, "Y", "OUTPUT",
               Rect{row::track_x(0) - li_width / 2, nlicon_bottom - b.li_end(), y_contact + half,
                    row::track_y(7) + half});

    b.diff_contact(rail_contact, nlicon_bottom, nlicon_bottom, 0, "VGND");
    strap_to_rail(cell, Rect{rail_contact - half, 0, rail_contact + half, n_li_top}, false, "VGND");
    b.wide_contact(rail_contact, "VPWR", 0);
    strap_to_rail(cell, Rect{rail_contact - half, pdiff_bottom, rail_contact + half, row::height}, true, "VPWR");

    // ------------------------------------------------------------------------
    // Pull-up, pull-down and reset
    // ------------------------------------------------------------------------

    b.rect("diff", rail_contact - half - side, pdiff_bottom, vpwr_ny + half + end, pdiff_narrow);
    b.rect("poly", gate_reset_p, pdiff_bottom - endcap, gate_reset_p + long_gate, narrow_high);
    b.rect("poly", gate_reset_n, n_low, gate_reset_n + gate, pdiff_bottom - endcap);
    b.rect("poly", gate_b, n_low, gate_b + gate, narrow_high);
    b.rect("poly", gate_a, n_low, gate_a + gate, narrow_high);

    b.gate_contact(row::track_x(3), zone_bottom, zone_top, "RESET_B");
    b.rect("poly", row::track_x(3) - half - context.rules("licon.8"), pad_top,
           row::track_x(3) + half + context.rules("licon.8"), pdiff_bottom - endcap);
    b.gate_contact(row::track_x(5), zone_bottom, zone_top, "B");
    b.gate_contact(row::track_x(6), zone_bottom, zone_top, "A");
    for (auto [name, x] : {std::pair<const char*, Coord>{"RESET_B", row::track_x(3)},
                           {"B", row::track_x(5)}, {"A", row::track_x(6)}})
        signal_pin(cell, name, "INPUT", Rect{x - li_width / 2, zone_bottom, x + li_width / 2, zone_top});

    b.diff_contact(ny_f_contact, nlicon_bottom, nlicon_bottom, 0, "F");
    b.diff_contact(ny_f_contact, plicon_bottom, p_li_bottom, row::track_y(6) + half, "NY");
    b.diff_contact(vpwr_ny, nlicon_bottom, row::track_y(1) - half, 0, "NY");
    b.diff_contact(vpwr_ny, plicon_bottom, plicon_bottom, 0, "VPWR");
    strap_to_rail(cell, Rect{vpwr_ny - half, p_li_bottom, vpwr_ny + half, row::height}, true, "VPWR");

    b.wire(1, 660, vpwr_ny, "NY");
    b.wire(6, 660, ny_f_contact, "NY");

    // ------------------------------------------------------------------------
    // Keeper
    // ------------------------------------------------------------------------

    // li1 channel of K under the n row
    const Coord channel_bottom = device_rows::channel_y - li_width / 2;
    const Coord channel_top = device_rows::channel_y + li_width / 2;

    b.rect("diff", vpwr_ny, ndiff_bottom, k_contact + half + end, ndiff_top);
    b.rect("diff", vpwr_ny, pdiff_bottom, ny_k_contact + half + end, pdiff_narrow);
    b.rect("poly", gate_y, n_low, gate_y + long_gate, narrow_high);
    b.rect("poly", gate_keep_a, n_low, gate_keep_a + gate, pad_top);
    b.rect("poly", gate_keep_b, n_low, gate_keep_b + gate, pad_top);

    b.gate_contact(gate_y + long_gate / 2, gate_licon, row::track_y(7) + half, "Y", false);
    b.gate_contact(4810, gate_licon, zone_top, "A");
    b.gate_contact(5290, zone_bottom, gate_licon, "B");

    b.diff_contact(ny_k_contact, nlicon_bottom, channel_bottom, 0, "K");
    b.diff_contact(ny_k_contact, plicon_bottom, p_li_bottom, row::track_y(6) + half, "NY");
    b.diff_contact(f_contact, nlicon_bottom, nlicon_bottom, 0, "F");
    b.diff_contact(k_contact, nlicon_bottom, channel_bottom, 0, "K");
    b.rect("li1", ny_k_contact - half, channel_bottom, k_contact + half, channel_top, "K");

    b.wire(6, ny_f_contact, ny_k_contact, "NY");
    b.wire(7, y_contact, gate_y + long_gate / 2, "Y");
    b.wire(2, ny_f_contact, f_contact, "F");
    b.wire(4, row::track_x(6), 4810, "A");
    b.wire(3, row::track_x(5), 5290, "B");
    return cell;
}

int main(int argc, char** argv)
{
    return generate(argc, argv, build);
}
