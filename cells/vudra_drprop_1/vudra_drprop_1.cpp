// ----------------------------------------------------------------------------
// vudra_drprop_1.cpp    layout generator of the dual-rail propagate gate
// ----------------------------------------------------------------------------
#include "vudra_drprop_1.hpp"

int main(int argc, char** argv)
{
    return vudra::generate_gate(argc, argv, vudra_drprop_1::spec(), vudra_drprop_1::plan());
}
