# ------------------------------------------------------------------------
# testcells.tcl : test cells of the rfcells library
# ------------------------------------------------------------------------
# Read by the layout build and by the netlist writer, so both views come
# from this one list. An nfet cell gets a p+ guard ring on the net that
# ring names; the pfet generators draw their own n+ ring on net well.
# A via stack is tested on the gate pad of a small nfet, because a cell
# without a device has nothing for LVS to compare.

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
    tc_nfet_edge {
        generator nfet
        params    {device nfet_01v8_lvt w 27.18 l 100 nf 2 dummies 1}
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
    tc_pfet_hvt_min {
        generator pfet
        params    {device pfet_01v8_hvt w 0.42 l 0.15 nf 1 dummies 0 well VDD}
    }
    tc_pfet_header {
        generator pfet
        params    {device pfet_01v8_hvt w 27.09 l 0.15 nf 38 dummies 1 well VDD}
    }
    tc_pfet_std_min {
        generator pfet
        params    {device pfet_01v8 w 0.42 l 0.15 nf 1 dummies 0 well VDD}
    }
    tc_pfet_lvt_min {
        generator pfet
        params    {device pfet_01v8_lvt w 0.42 l 0.35 nf 2 dummies 1 well VDDI}
    }
    tc_mirror_min {
        generator pfet_mirror
        params    {device pfet_01v8_lvt w 0.42 l 0.35 nf 2 ratio 1 dummies 0 well VDDI}
    }
    tc_mirror_load {
        generator pfet_mirror
        params    {device pfet_01v8_lvt w 2 l 0.5 nf 2 ratio 20 dummies 1 well VDDI}
    }
    tc_via_met2_min {
        generator  nfet
        params     {device nfet_01v8 w 0.42 l 0.15 nf 1 dummies 0}
        ring       {type p net VSS}
        gate_stack {bottom li top met2 w 0.37 h 0.37}
    }
    tc_via_met5_min {
        generator  nfet
        params     {device nfet_01v8 w 0.42 l 0.15 nf 1 dummies 0}
        ring       {type p net VSS}
        gate_stack {bottom li top met5 w 2 h 2}
    }
    tc_via_met5_large {
        generator  nfet
        params     {device nfet_01v8 w 0.42 l 0.15 nf 1 dummies 0}
        ring       {type p net VSS}
        gate_stack {bottom met1 top met5 w 10 h 6}
    }
    tc_via_met2_met4 {
        generator  nfet
        params     {device nfet_01v8 w 0.42 l 0.15 nf 1 dummies 0}
        ring       {type p net VSS}
        gate_stack {bottom met2 top met4 w 0.49 h 0.49}
    }
    tc_res_min {
        generator res_array
        params    {w 0.35 l 0.51 units 1 connect series dummies 0 body VSS}
    }
    tc_res_bias {
        generator res_array
        params    {w 0.35 l 9.2 units 20 connect series dummies 1 body VSS}
    }
    tc_res_feedback {
        generator res_array
        params    {w 1.41 l 3.3 units 2 connect parallel dummies 1 body VSS}
    }
    tc_mim_min {
        generator mim_cap
        params    {w 2 l 2 rows 1 columns 1}
    }
    tc_mim_coupling {
        generator mim_cap
        params    {w 29 l 29 rows 3 columns 4}
    }
}
