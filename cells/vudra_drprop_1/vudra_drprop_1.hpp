// ----------------------------------------------------------------------------
// vudra_drprop_1.hpp    networks and floorplan of the propagate gate
// ----------------------------------------------------------------------------
#pragma once

#include "template/gate.hpp"

namespace vudra_drprop_1 {

// ----------------------------------------------------------------------------
// Networks
// ----------------------------------------------------------------------------

inline vudra::GateSpec spec()
{
    vudra::GateSpec gate;
    gate.cell   = "vudra_drprop_1";
    gate.inputs = {"A_T", "A_F", "B_T", "B_F"};
    gate.rails  = {
        {"P_T", "NP_T", {"B_F", "A_T", "A_F", "B_T"}},
        {"P_F", "NP_F", {"A_F", "B_T", "B_F", "A_T"}},
    };

    // A steers to VGND, B steers to the node
    gate.pull_down = {
        {"MNAT", "A_T", "XT", "VGND"},
        {"MNAF", "A_F", "XF", "VGND"},
        {"MNTF", "B_F", "NP_T", "XT"},
        {"MNFT", "B_T", "NP_T", "XF"},
        {"MNTT", "B_T", "NP_F", "XT"},
        {"MNFF", "B_F", "NP_F", "XF"},
    };
    return gate;
}

// ----------------------------------------------------------------------------
// Floorplan
// ----------------------------------------------------------------------------

// p: P_T | out | out | VPWR | keeper | NP_T | stack T | VPWR | stack F | NP_F | keeper | VPWR | out | out | P_F
// n: P_T | out | VGND | foot | KS | keeper | NP_T | pull-down | NP_F | keeper | KS | foot | VGND | out | P_F
// The pull-down gates share their poly with the pull-up gate of the same
// rail above them; tracks 11 and 14 carry p gates only.
inline vudra::Plan plan()
{
    vudra::Plan layout;
    layout.sites = 24;

    layout.strip(vudra::Row::n)
        .contact(1, "P_T").gate(1, "NP_T").open(2, "VGND").strap(3, "VGND")
        .gate(3, "B_F").contact(4, "KS").gate(5, "P_T").contact(7, "NP_T")
        .gate(7, "B_T").contact(8, "XF").gate(8, "A_F").strap(9, "VGND")
        .gate(9, "A_T").contact(10, "XT").gate(10, "B_F").contact(11, "NP_T", -25);
    layout.strip(vudra::Row::n)
        .contact(12, "XT", 25).gate(12, "B_T").contact(13, "NP_F").gate(13, "B_F").contact(14, "XF", -25);
    layout.strip(vudra::Row::n)
        .contact(15, "NP_F", 25).gate(16, "P_F").contact(18, "KS").gate(18, "A_T").strap(19, "VGND")
        .gate(19, "B_T").contact(20, "KS").gate(20, "A_F").strap(21, "VGND").open(22, "VGND")
        .gate(22, "NP_F").contact(23, "P_F");

    layout.strip(vudra::Row::p)
        .contact(1, "P_T").gate(1, "NP_T").open(2, "NP_T_O").gate(2, "NP_T").strap(3, "VPWR")
        .gate(5, "P_T").contact(7, "NP_T")
        .gate(7, "B_T").open(8, "NP_T_U3").gate(8, "A_F").open(9, "NP_T_U2")
        .gate(9, "A_T").open(10, "NP_T_U1").gate(10, "B_F").strap(11, "VPWR")
        .gate(11, "A_F").open(12, "NP_F_U1").gate(12, "B_T").open(13, "NP_F_U2")
        .gate(13, "B_F").open(14, "NP_F_U3").gate(14, "A_T").contact(15, "NP_F")
        .gate(16, "P_F").open(18, "VPWR").strap(21, "VPWR")
        .gate(21, "NP_F").open(22, "NP_F_O").gate(22, "NP_F").contact(23, "P_F");

    layout.bar(1, 2).middle(3).long_gate(5, 12);
    layout.top(7).middle(8).top(9).middle(10).middle(11).top(12).middle(13).top(14);
    layout.long_gate(16, 32).middle(18).middle(19).middle(20).bar(21, 22);

    layout.pin("A_T", 37).pin("A_F", 41).pin("B_T", 39).pin("B_F", 7);
    layout.pin("P_T", 1, 2).pin("P_F", 46, 47);

    // XT takes the li1 channel under the n row, so that the n row needs
    // only two met1 tracks; KS crosses on track 5 over the keepers
    layout.route("XT", {0}).route("XF", {1}).route("NP_T", {2}).route("NP_F", {2});
    layout.route("KS", {1, 5}).route("P_T", {3}).route("P_F", {4});
    layout.route("A_F", {3}).route("B_F", {4}).route("A_T", {6, 7}).route("B_T", {6, 7});
    return layout;
}

}  // namespace vudra_drprop_1

