# ------------------------------------------------------------------------
# corners.tcl   characterisation corners and table indices
# ------------------------------------------------------------------------

# on_current is the drain current per um of width at |Vgs| = |Vds| = VDD,
# which sets each transient's stop time. nfet_01v8 and pfet_01v8_hvt are
# the kit's devices, which only the kit comparison simulates. The middle index of each table is
# a fanout of four of eg_inv_1 at that corner: four times its input
# capacitance, and the output slew it gives there.

namespace eval corners {
    variable models  $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
    variable corners [dict create]
}

dict set corners::corners tt_025C_0v50 {
    process    tt
    temp       25
    vdd        0.50
    on_current {
        nfet_01v8_lvt  139e-9
        nfet_01v8      22.5e-9
        pfet_01v8      47e-9
        pfet_01v8_hvt  1.8e-9
    }
    slews      {15 30 60 120 240}
    loads      {0.0011 0.0022 0.0044 0.0088 0.0176}
}

dict set corners::corners ss_n40C_0v50 {
    process    ss
    temp       -40
    vdd        0.50
    on_current {
        nfet_01v8_lvt  2.9e-9
        nfet_01v8      0.46e-9
        pfet_01v8      0.41e-9
        pfet_01v8_hvt  0.58e-12
    }
    slews      {1500 3000 6000 12000 24000}
    loads      {0.001025 0.00205 0.0041 0.0082 0.0164}
}
