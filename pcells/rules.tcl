# ------------------------------------------------------------------------
# rules.tcl   row template and layout rules, in um
# ------------------------------------------------------------------------

namespace eval eg::rule {

    # Manufacturing grid
    variable grid            0.005

    # Row template of sky130_fd_sc_hd
    variable site_width      0.46
    variable row_height      2.72
    variable rail_width      0.48
    variable strap_half      0.085
    variable track_x0        0.23
    variable track_y0        0.17
    variable track_pitch_x   0.46
    variable track_pitch_y   0.34
    variable nwell_bottom    1.305
    variable nwell_top       2.91
    variable nwell_overhang  0.19
    variable nsdm_bottom    -0.19
    variable nsdm_top        1.015
    variable psdm_bottom     1.355
    variable psdm_top        2.91
    variable lvtn_bottom     0.19
    variable lvtn_top        1.07
    variable lvtn_edge_top   0.87
    variable lvtn_edge_width 0.38
    variable hvtp_bottom     2.34
    variable hvtp_top        2.72

    # Device bands inside the row, which eg::fet enforces in a row frame
    variable nfet_bottom     0.37
    variable nfet_top_max    0.89
    variable pfet_bottom     1.485
    variable pfet_top_max    2.16
    variable gate_edge_min   0.56

    # Devices
    variable min_w           0.42
    variable min_l           0.15
    variable gate_endcap     0.13
    variable diff_end        0.06

    # Taps
    variable tap_width       0.29
    variable tap_licon_end   0.12
    variable tap_licon_side  0.04
    variable nwell_tap_enc   0.18

    # Contacts
    variable licon           0.17
    variable licon_space     0.17
    variable licon_diff_enc  0.06
    variable licon_diff_min  0.04
    variable licon_gate      0.055
    variable licon_poly_enc  0.05
    variable licon_poly_dir  0.08
    variable polycont_diff_space 0.19
    variable polycont_pdiff_space 0.235
    variable li_licon_dir    0.08
    variable li_least_side   0.33
    variable mcon            0.17
    variable mcon_space      0.19
    variable m1_mcon_enc     0.03
    variable m1_mcon_dir     0.06
    variable m1_space        0.14
    variable via1            0.26
    variable via1_space      0.06
    variable m_via1_dir      0.03

    # Spacings that a cell script keeps
    variable li_space        0.17
    variable poly_space      0.21
    variable poly_diff_space 0.075
    variable npc_grow        0.10
    variable npc_edge        0.27
}
