# ------------------------------------------------------------------------
# library.tcl   cell catalogue of eg_nearvt_carrycells
# ------------------------------------------------------------------------

# One entry per drawn cell: its inputs in port order, each output with its
# Liberty function, and the kit cell that it is compared against. The rail
# pins (VPWR VGND VPB VNB) are common to every row cell. A cell whose rise
# and fall delays at the middle of the tt table differ by more than 1.5
# gives the reason in ratio, which its datasheet prints.

namespace eval library {
    variable cells [dict create]
    variable rails {VGND VNB VPB VPWR}
}

proc library::cell {name args} {
    variable cells
    dict set cells $name $args
}

library::cell eg_inv_1 \
    inputs  {A} \
    outputs {Y {!A}} \
    kit     sky130_fd_sc_hd__inv_1

library::cell eg_nand3_1 \
    inputs  {A B C} \
    outputs {Y {!(A & B & C)}} \
    kit     sky130_fd_sc_hd__nand3_1 \
    ratio   {Y falls through three 0.52 um nFETs in series and rises through one 0.65 um pFET. Although pfet_01v8 gives a third of the current of nfet_01v8_lvt per um, the stack of three conducts less than the single pull-up.}

library::cell eg_a21oi_1 \
    inputs  {A1 A2 B1} \
    outputs {Y {!((A1 & A2) | B1)}} \
    kit     sky130_fd_sc_hd__a21oi_1 \
    ratio   {B1 pulls Y down through two 0.52 um nFET fingers, while Y rises through two 0.65 um B1 pFET fingers in series with the parallel A1 and A2 pFETs. The rise passes two pFETs in series, and pfet_01v8 gives a third of the current of nfet_01v8_lvt per um.}

library::cell eg_maj3_1 \
    inputs  {A B C} \
    outputs {X {(A & B) | (A & C) | (B & C)}} \
    kit     sky130_fd_sc_hd__maj3_1

library::cell eg_ha_1 \
    inputs  {A B} \
    outputs {COUT {A & B} SUM {A ^ B}} \
    kit     sky130_fd_sc_hd__ha_1

library::cell eg_fa_1 \
    inputs  {A B CIN} \
    outputs {COUT {(A & B) | (A & CIN) | (B & CIN)} SUM {A ^ B ^ CIN}} \
    kit     sky130_fd_sc_hd__fa_1
