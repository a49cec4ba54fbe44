# ----------------------------------------------------------------------
# place_stack3_x2.tcl    three-input stack with a two-finger output
# ----------------------------------------------------------------------
# Not a cell of the library: the input stage of a three-input C-element
# without its keeper, driving an output inverter of twice the kit's
# sg13g2_inv_1, drawn as two fingers joined by a poly strap.

set stack3_x2_entry {
    inputs  {A B C}
    output  Z
}

# name type drain gate source width length role
set stack3_x2_devices {
    {MPA  pmos  p1  A  VDD  0.84  0.13  input}
    {MPB  pmos  p2  B  p1   0.84  0.13  input}
    {MPC  pmos  Y   C  p2   0.84  0.13  input}
    {MNC  nmos  Y   C  n2   0.64  0.13  input}
    {MNB  nmos  n2  B  n1   0.64  0.13  input}
    {MNA  nmos  n1  A  VSS  0.64  0.13  input}
    {MPO  pmos  Z   Y  VDD  2.24  0.13  output}
    {MNO  nmos  Z   Y  VSS  1.48  0.13  output}
}

set stack3_x2_placement {
    pmos   {VDD  MPA  p1  MPB  p2  MPC  Y  -  VDD  MPO  Z  MPO  VDD}
    nmos   {VSS  MNA  n1  MNB  n2  MNC  Y  -  VSS  MNO  Z  MNO  VSS}
    metal  {
        A  1.46   2   2
        B  1.46   4   4
        C  1.46   6   6
        Y  1.46   7  10
        Z  1.85  11  11
    }
    poly   {
        Y  1.85  10  12
    }
    stretch {7 0.15}
}
