// ----------------------------------------------------------------------------
// vudra_drcarry_1.hpp    networks and floorplan of the carry gate
// ----------------------------------------------------------------------------
#pragma once

#include "template/gate.hpp"

namespace vudra_drcarry_1 {

// ----------------------------------------------------------------------------
// Networks
// ----------------------------------------------------------------------------

inline vudra::GateSpec spec()
{
    vudra::GateSpec gate;
    gate.cell   = "vudra_drcarry_1";
    gate.pull_up_width = 1000;
    gate.inputs = {"A_T", "A_F", "CI_T", "CI_F", "P_T", "P_F"};
    gate.rails  = {
        {"CO_T", "NCO_T", {"CI_F", "CI_T", "P_T", "P_F"}},
        {"CO_F", "NCO_F", {"CI_F", "P_T", "CI_T", "P_F"}},
    };

    // A is valid whenever P is, so only P and CI open the foot
    gate.foot_rails = {"P_T", "P_F", "CI_T", "CI_F"};

    // P steers to VGND, CI under P true and A under P false steer to the node
    gate.pull_down = {
        {"MNPT", "P_T", "XT", "VGND"},
        {"MNPF", "P_F", "XF", "VGND"},
        {"MNCT", "CI_T", "NCO_T", "XT"},
        {"MNCF", "CI_F", "NCO_F", "XT"},
        {"MNAT", "A_T", "NCO_T", "XF"},
        {"MNAF", "A_F", "NCO_F", "XF"},
    };
    return gate;
}

// ----------------------------------------------------------------------------
// Floorplan
// ----------------------------------------------------------------------------

// The floorplan is that of vudra_drprop_1 with the A nfets on n-only tracks
// (7 and 13) that the p stacks run past, and three more stack tracks (14 to
// 16) over an empty n row.
//
// The 1.00 um stack pfets leave no room for top pads, so every stack gate has
// a middle pad. The NCO_F stack therefore ends on P_F, which is routed inside
// the pad band, and NCO_F drops to the n row past an empty track. The CO_F
// keeper pad sits right of its gate, so that KS comes down at x = 9.12 um.
inline vudra::Plan plan()
{
    using vudra::Row;
    vudra::Plan layout;
    layout.sites = 27;

    layout.strip(Row::n)
        .contact(1, "CO_T").gate(1, "NCO_T").open(2, "VGND").strap(3, "VGND")
        .gate(3, "CI_F").contact(4, "KS").gate(5, "CO_T").contact(7, "NCO_T")
        .gate(7, "A_T").contact(8, "XF").gate(8, "P_F").strap(9, "VGND")
        .gate(9, "P_T").contact(10, "XT").gate(10, "CI_T").contact(11, "NCO_T", -25);
    layout.strip(Row::n)
        .contact(12, "XT", 25).gate(12, "CI_F").contact(13, "NCO_F").gate(13, "A_F").contact(14, "XF");
    layout.strip(Row::n)
        .contact(18, "NCO_F").gate(19, "CO_F").contact(21, "KS").gate(21, "P_T").strap(22, "VGND")
        .gate(22, "CI_T").contact(23, "KS").gate(23, "P_F").strap(24, "VGND").open(25, "VGND")
        .gate(25, "NCO_F").contact(26, "CO_F");

    layout.strip(Row::p)
        .contact(1, "CO_T").gate(1, "NCO_T").open(2, "NCO_T_O").gate(2, "NCO_T").strap(3, "VPWR")
        .gate(5, "CO_T").contact(7, "NCO_T")
        .gate(8, "P_F").open(9, "NCO_T_U3").gate(9, "P_T").open(10, "NCO_T_U2")
        .gate(10, "CI_T").open(11, "NCO_T_U1").gate(11, "CI_F").strap(12, "VPWR")
        .gate(12, "CI_F").open(13, "NCO_F_U1").gate(14, "P_T").open(15, "NCO_F_U2")
        .gate(15, "CI_T").open(16, "NCO_F_U3").gate(16, "P_F").contact(18, "NCO_F")
        .gate(19, "CO_F").open(21, "VPWR").strap(24, "VPWR")
        .gate(24, "NCO_F").open(25, "NCO_F_O").gate(25, "NCO_F").contact(26, "CO_F");

    layout.bar(1, 2).middle(3).long_gate(5, 12).middle(7);
    layout.middle(8).middle(9).middle(10).middle(11).middle(12).middle(13);
    layout.middle(14).middle(15).middle(16).long_gate(19, 40).middle(21).middle(22).middle(23).bar(24, 25);

    layout.pin("A_T", 15).pin("A_F", 27).pin("P_T", 43).pin("CI_T", 45).pin("P_F", 47).pin("CI_F", 7);
    layout.pin("CO_T", 1, 2).pin("CO_F", 52, 53);

    // XT takes the li1 channel under the n row, so that the n row needs
    // only two met1 tracks; KS crosses on track 5 over the keepers
    layout.route("XT", {0}).route("XF", {1}).route("NCO_T", {2, 6}).route("NCO_F", {2});
    layout.route("KS", {1, 5}).route("CO_T", {7}).route("CO_F", {5});
    layout.route("CI_F", {3}).route("P_F", {4}).route("P_T", {6, 7}).route("CI_T", {6, 7});
    layout.route("A_T", {4}).route("A_F", {3}).stretch("A_T", 4).stretch("A_F", 53);
    return layout;
}

}  // namespace vudra_drcarry_1
