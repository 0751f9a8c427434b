# ------------------------------------------------------------------------
# rules.tcl : SKY130 rule values for the rfcells generators
# ------------------------------------------------------------------------
# Every value is in um and carries the name of the kit's rule it comes
# from. The generators read nothing else, so a rule changes here only.

namespace eval rules {
    variable value
    variable device

    # ------------------------------------------------------------ grid
    array set value {
        grid               0.005
    }

    # ------------------------------------------------------------ diffusion and tap
    array set value {
        diff.width         0.15
        diff.space         0.27
        tap.width          0.15
        tap.space          0.27
        tap.diff.space     0.27
        diff.gate.ext      0.25
    }

    # ------------------------------------------------------------ poly
    array set value {
        poly.width         0.15
        poly.space         0.21
        poly.diff.space    0.075
        poly.tap.space     0.055
        poly.endcap        0.13
    }

    # ------------------------------------------------------------ licon
    array set value {
        licon.size         0.17
        licon.space        0.17
        licon.diff.encl    0.04
        licon.diff.encl1   0.06
        licon.tap.encl1    0.12
        licon.poly.encl    0.05
        licon.poly.encl1   0.08
        licon.gate.space   0.055
        licon.poly.diff    0.19
        licon.poly.pdiff   0.235
    }

    # ------------------------------------------------------------ li
    array set value {
        li.width           0.17
        li.space           0.17
        li.licon.encl1     0.08
    }

    # ------------------------------------------------------------ mcon and met1
    array set value {
        mcon.size          0.17
        mcon.space         0.19
        met1.mcon.encl     0.03
        met1.mcon.encl1    0.06
        met1.width         0.14
        met1.space         0.14
        met1.area          0.083
        met1.hole.area     0.14
        met1.wide.space    0.28
    }

    # ------------------------------------------------------------ via and met2
    array set value {
        met1.via.encl      0.055
        met1.via.encl1     0.085
        met2.via.encl      0.055
        met2.via.encl1     0.085
        met2.width         0.14
        met2.space         0.14
        met2.area          0.0676
    }

    # ------------------------------------------------------------ implants
    # Magic derives nsdm, psdm, lvtn and npc from the device layers. The
    # implant enclosures set the least clearance between a device and its
    # ring, where the two implants meet.
    array set value {
        nsdm.diff.encl     0.125
        psdm.tap.encl      0.125
        nwell.tap.encl     0.18
        nwell.pdiff.encl   0.18
    }

    # ------------------------------------------------------------ latch-up
    # LU.2 and LU.3 keep every n+ diffusion less than this from the centre
    # of a p+ tap contact, and every p+ diffusion in an n-well from an n+
    # tap contact in the same well. Magic checks it by growing the contacts
    # by 14.915 um.
    array set value {
        lu.tap.dist        15.00
    }

    # ------------------------------------------------------------ devices
    # Finger limits of each device, in um, from the bins of the kit's models.
    # layer is Magic's transistor type.
    array set device {
        nfet_01v8_lvt      {layer nfetlvt wmin 0.42 wmax 100 lmin 0.15 lmax 100 kind n}
        nfet_01v8          {layer nfet    wmin 0.42 wmax 100 lmin 0.15 lmax 100 kind n}
        pfet_01v8_hvt      {layer pfethvt wmin 0.42 wmax 100 lmin 0.15 lmax 100 kind p}
        pfet_01v8          {layer pfet    wmin 0.42 wmax 100 lmin 0.15 lmax 100 kind p}
        pfet_01v8_lvt      {layer pfetlvt wmin 0.42 wmax 100 lmin 0.35 lmax 100 kind p}
    }

    # ------------------------------------------------------------ res_high_po
    # The contact head is Magic's xpc, a p+ poly head of fixed length that
    # holds the 0.19 by 2 um licon slot. The model's length counts
    # rpo.l.delta of each head, so the drawn body is that much shorter.
    # The least length leaves a body of 0.35 um, which P+ poly.1a needs in
    # both directions.
    array set value {
        rpo.widths         {0.35 0.69 1.41 2.85 5.73}
        rpo.lmin           0.51
        rpo.lmax           1000
        rpo.head           2.16
        rpo.l.delta        0.08
        rpo.space          0.48
        rpo.diff.space     0.48
    }

    # ------------------------------------------------------------ cap_mim_m3_1
    array set value {
        capm.unit.min      2.00
        capm.unit.max      30.00
        capm.space         0.84
        met3.capm.encl     0.14
        capm.mimcc.encl    0.08
        capm.tab           1.00
    }

    # ------------------------------------------------------------ upper vias and metals
    # Magic draws a via as its cut with the metal overlap included, so
    # via*.size below is that drawn square, and encl the extra metal that
    # the stack keeps on every side of it.
    array set value {
        mcon.stack.encl    0.06
        via.drawn          0.26
        via.stack.encl     0.03
        via2.drawn         0.28
        via2.stack.encl    0.045
        via3.drawn         0.32
        via3.stack.encl    0.03
        via4.drawn         1.18
        via4.stack.encl    0.12
        met3.width         0.30
        met3.area          0.24
        met4.width         0.30
        met4.area          0.24
        met5.width         1.60
        met5.area          4.00
    }
}

# ------------------------------------------------------------------------
# rule lookup
# ------------------------------------------------------------------------
proc rules::get {name} {
    variable value
    if {![info exists value($name)]} {
        error "rules: no rule named $name"
    }
    return $value($name)
}

# internal units of Magic, 0.005 um each
proc rules::du {name} {
    return [rules::units [rules::get $name]]
}

proc rules::units {um} {
    return [expr {int(round($um / [rules::get grid]))}]
}

proc rules::um {units} {
    return [expr {$units * [rules::get grid]}]
}
