# ------------------------------------------------------------------------
# testcells.tcl : test cells of the rfcells library
# ------------------------------------------------------------------------
# Read by the layout build and by the netlist writer, so both views come
# from this one list. Each test cell sits inside a guard ring on net ring.

set testcells {
    tc_nfet_min {
        generator nfet
        params    {device nfet_01v8_lvt w 0.42 l 0.15 nf 1 dummies 0}
        ring      {type p net VSS}
    }
    tc_nfet_std_min {
        generator nfet
        params    {device nfet_01v8 w 0.42 l 0.15 nf 2 dummies 1}
        ring      {type p net VSS}
    }
    tc_nfet_large {
        generator nfet
        params    {device nfet_01v8_lvt w 5 l 0.15 nf 24 dummies 2}
        ring      {type p net VSS}
    }
    tc_pair_inter {
        generator nfet_pair
        params    {device nfet_01v8_lvt w 1 l 0.5 nf 4 dummies 1 pattern interdigitated}
        ring      {type p net VSS}
    }
    tc_pair_cc {
        generator nfet_pair
        params    {device nfet_01v8_lvt w 2 l 1 nf 8 dummies 2 pattern common_centroid}
        ring      {type p net VSS}
    }
}
