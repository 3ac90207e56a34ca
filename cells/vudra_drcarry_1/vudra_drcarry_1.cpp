// ----------------------------------------------------------------------------
// vudra_drcarry_1.cpp    layout generator of the dual-rail carry gate
// ----------------------------------------------------------------------------
#include "vudra_drcarry_1.hpp"

int main(int argc, char** argv)
{
    return vudra::generate_gate(argc, argv, vudra_drcarry_1::spec(), vudra_drcarry_1::plan());
}
