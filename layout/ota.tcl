# ota: pfet row over nfet row, joined by a channel of metal3 buses

# The pair's wells are on different nets, so the pair can't be interdigitated.
# The z well and the vref well sit mirror-symmetric about the cell's axis,
# each with a dummy at its outer end, and the tails, fold diodes and copies
# mirror about the same axis.

# device: name model w l nf {strip nets, left to right} gate body

# tall devices, the nfet cascodes among them
set upper {
    {VDD {
        {xpb  pfet 66.5 16 1 {ib VDD} ib VDD}
        {xt1  pfet 82 16 1 {t1 VDD} ib VDD}
        {xt1c pfet 200 1 1 {s1 t1} ib VDD}
    }}
    {VSS {
        {xnxpc nfet 120 1 1 {fxp xp} d1 VSS}
        {xn1c  nfet 120 1 1 {e1 d1} d1 VSS}
    }}
    {z {
        {xdz pfet 60 0.2 1 {z z} z z}
        {xm1_xmda pfet 360 0.2 6 {d1 s1 d1 s1 s2 s1 d1} z z}
    }}
    {vref {
        {xm2_xmdb pfet 360 0.2 6 {d2 s2 s1 s2 d2 s2 d2} vref vref}
        {xdvref pfet 60 0.2 1 {vref vref} vref vref}
    }}
    {VSS {
        {xn2c  nfet 120 1 1 {d2 e2} d2 VSS}
        {xnxnc nfet 30 1 1 {xn fxn} d2 VSS}
    }}
    {VDD {
        {xt2c pfet 200 1 1 {t2 s2} ib VDD}
        {xt2  pfet 82 16 1 {VDD t2} ib VDD}
        {xpxp pfet 82 16 1 {VDD gxp} ib VDD}
        {xpxpc pfet 200 1 1 {gxp xp} ib VDD}
    }}
}
set upper_axis 3

# fold diodes beside their copies
set lower {
    {VSS {
        {xdn1 nfet 40 16 1 {VSS VSS} VSS VSS}
        {xnxp nfet 40 16 1 {VSS fxp} d1 VSS}
        {xn1  nfet 40 16 1 {VSS e1} d1 VSS}
        {xn2  nfet 40 16 1 {e2 VSS} d2 VSS}
        {xnxn nfet 10 16 1 {fxn VSS} d2 VSS}
        {xdn2 nfet 40 16 1 {VSS VSS} VSS VSS}
    }}
}
set lower_axis xn1

# buses from the bottom of the channel up, the lower row's nets first
set buses {VSS fxp fxn e1 e2 d1 d2 xp xn vref z s2 s1 gxp t2 t1 ib VDD}
set port_buses {VDD VSS z vref xp xn ib}

set cell ota
source layout/core/transconductor.tcl
