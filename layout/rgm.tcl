# rgm: pfet row over nfet row, joined by a channel of metal3 buses

# The pair's wells are on different nets, so the pair can't be interdigitated.
# The in well and the vref well sit mirror-symmetric about the cell's axis,
# each with a dummy at its outer end, and the tails, fold diodes and copies
# mirror about the same axis.

# device: name model w l nf {strip nets, left to right} gate body

# tall devices, the nfet cascodes among them
set upper {
    {VDD {
        {xpb  pfet 64 16 1 {ib VDD} ib VDD}
        {xt1  pfet 82 16 1 {t1 VDD} ib VDD}
        {xt1c pfet 200 1 1 {s1 t1} ib VDD}
    }}
    {VSS {
        {xnopc nfet 30 1 1 {fop op} d1 VSS}
        {xn1c  nfet 120 1 1 {e1 d1} d1 VSS}
    }}
    {in {
        {xdin pfet 60 0.2 1 {in in} in in}
        {xm1_xmda pfet 360 0.2 6 {d1 s1 d1 s1 s2 s1 d1} in in}
    }}
    {vref {
        {xm2_xmdb pfet 360 0.2 6 {d2 s2 s1 s2 d2 s2 d2} vref vref}
        {xdvref pfet 60 0.2 1 {vref vref} vref vref}
    }}
    {VSS {
        {xn2c  nfet 120 1 1 {d2 e2} d2 VSS}
        {xnonc nfet 120 1 1 {on fon} d2 VSS}
    }}
    {VDD {
        {xt2c pfet 200 1 1 {t2 s2} ib VDD}
        {xt2  pfet 82 16 1 {VDD t2} ib VDD}
        {xpon pfet 82 16 1 {VDD gon} ib VDD}
        {xponc pfet 200 1 1 {gon on} ib VDD}
    }}
}
set upper_axis 3

# fold diodes beside their copies
set lower {
    {VSS {
        {xdn1 nfet 40 16 1 {VSS VSS} VSS VSS}
        {xnop nfet 10 16 1 {VSS fop} d1 VSS}
        {xn1  nfet 40 16 1 {VSS e1} d1 VSS}
        {xn2  nfet 40 16 1 {e2 VSS} d2 VSS}
        {xnon nfet 40 16 1 {fon VSS} d2 VSS}
        {xdn2 nfet 40 16 1 {VSS VSS} VSS VSS}
    }}
}
set lower_axis xn1

# buses from the bottom of the channel up, the lower row's nets first
set buses {VSS fop fon e1 e2 d1 d2 op on vref in s2 s1 gon t2 t1 ib VDD}
set port_buses {VDD VSS in vref op on ib}

set cell rgm
source layout/core/transconductor.tcl
