# ----------------------------------------------------------------------------
# rules.tcl  sky130 layout rules of the Magic generators
# ----------------------------------------------------------------------------
namespace eval rules {
    namespace export r

    # Values are in um, each the kit's periphery rule named beside it.

    # Magic's database grid
    variable grid               0.005

    # poly
    variable poly_w             0.15   ;# poly.1a            least poly width, the least gate length
    variable poly_s             0.21   ;# poly.2             poly to poly spacing
    variable poly_endcap        0.13   ;# poly.8             poly extension past diffusion
    variable poly_diff_s        0.075  ;# poly.4             poly to diffusion spacing
    variable sd_ext             0.25   ;# poly.7             diffusion extension past a gate

    # diffusion and taps
    variable diff_s             0.27   ;# difftap.3          diffusion to diffusion spacing
    variable tap_w              0.29   ;# difftap.2          contacted tap width (the least tap is 0.15)
    variable tap_diff_s         0.27   ;# diff/tap.3         tap to diffusion of the other type, not butted, as Magic checks it

    # local interconnect contact (licon)
    variable licon              0.17   ;# licon.1            licon size
    variable licon_s            0.17   ;# licon.2            licon spacing
    variable licon_gate_s       0.055  ;# licon.11           diffusion licon to gate
    variable diff_enc_licon     0.04   ;# licon.5a           diffusion enclosure of licon
    variable diff_enc_licon_end 0.06   ;# licon.5c           on one of two adjacent sides
    variable tap_enc_licon      0.12   ;# licon.7            tap enclosure of licon, one direction
    variable poly_enc_licon     0.05   ;# licon.8            poly enclosure of licon
    variable poly_enc_licon_end 0.08   ;# licon.8a           on one of two adjacent sides
    variable pc_diff_s          0.19   ;# licon.14           poly licon to diffusion
    variable pc_pdiff_s         0.235  ;# licon.9 + psdm.5a  poly licon to p+ diffusion

    # local interconnect (li1)
    variable li_w               0.17   ;# li.1
    variable li_s               0.17   ;# li.3
    variable li_enc_licon_end   0.08   ;# li.5               li enclosure of licon on one of two adjacent sides

    # mcon (li1 to met1)
    variable mcon               0.17   ;# ct.1
    variable m1_enc_mcon        0.03   ;# ct.4 / met1.4
    variable m1_enc_mcon_end    0.06   ;# met1.5             on one of two adjacent sides

    # met1
    variable m1_w               0.14   ;# met1.1
    variable m1_s               0.14   ;# met1.2
    variable m1_area            0.083  ;# met1.6             least area (um2)

    # via1 (Magic draws via1 as the cut plus its least enclosure)
    variable via1               0.15   ;# via.1a             cut
    variable via1_enc           0.055  ;# via.4a             met1 enclosure of via, Magic's drawn border
    variable via1_enc_end       0.085  ;# via.5a / met2.5    on one of two adjacent sides

    # met2
    variable m2_w               0.14   ;# met2.1
    variable m2_s               0.14   ;# met2.2

    # wells
    variable nwell_w            0.84   ;# nwell.1
    variable nwell_enc_pdiff    0.18   ;# diff/tap.8         nwell enclosure of p+ diffusion
    variable nwell_ndiff_s      0.34   ;# diff/tap.9         nwell to n+ diffusion spacing
    variable nwell_enc_ntap     0.18   ;# diff/tap.10        nwell enclosure of n tap
    variable ptap_nwell_s       0.13   ;# diff/tap.11        p tap to nwell spacing

    # rails
    variable rail_w             0.48   ;# not a rule, as wide as the kit's cell rails
}

# rule value by NAME, imported by every generator
proc rules::r {name} { return [set ::rules::$name] }

# ---- upper metals, MIM cap and wells of the switch ----------------------------------------------
namespace eval rules {
    # Magic draws via2 and via3 as the cut plus its least enclosure, as it draws via1.
    variable nwell_s            1.27   ;# nwell.2a           nwell to nwell spacing
    variable m2_area            0.0676 ;# met2.6             least area (um2)
    variable via2               0.28   ;# via2.1a + via2.4   cut 0.2 and the met2 enclosure, Magic's drawn via2
    variable via2_enc_end       0.045  ;# via2.4a            met2 past the drawn via2 on one of two adjacent sides
    variable m3_enc_via2        0.025  ;# met3.4             met3 past the drawn via2
    variable m3_w               0.30   ;# met3.1
    variable m3_s               0.30   ;# met3.2
    variable m3_wide_s          0.40   ;# met3.3d            met3 wider than 3 um to other met3
    variable m3_area            0.24   ;# met3.6             least area (um2)
    variable via3               0.32   ;# via3.1 + via3.4    cut 0.2 and the met3 enclosure, Magic's drawn via3
    variable via3_enc_end       0.03   ;# via3.5             met3 past the drawn via3 on one of two adjacent sides
    variable m4_enc_via3        0.005  ;# met4.3             met4 past the drawn via3
    variable m4_w               0.30   ;# met4.1
    variable m4_s               0.30   ;# met4.2
    variable m4_area            0.24   ;# met4.4a            least area (um2)
    variable m3_enc_capm        0.14   ;# capm.3             met3 (bottom plate) enclosure of capm
    variable capm_enc_via3      0.20   ;# capm.4             capm past its via3, as the kit's generator draws it
    variable capm_via2_s        0.10   ;# capm.8             drawn via2 to capm spacing
    variable capm_m3_s          1.34   ;# capm.11            capm to met3 of another plate
    variable boot_finger_max    1.40   ;# not a rule, the switch's tallest n finger
}

# ---- guard ring, capacitors and blocks of the sampler -------------------------------------------
namespace eval rules {
    variable ring_tap           0.29   ;# licon.5c           p tap of the guard ring, licon plus its end enclosure each side
    variable ring_li            0.33   ;# li.5               li1 over the ring, licon plus its end enclosure each side
    variable ring_m1            0.48   ;# not a rule, the ring's met1 as wide as a rail
    variable ring_pitch         0.51   ;# licon.2            contact pitch along the ring, 0.34 edge to edge
    variable ring_cap_s         1.00   ;# not a rule, the ring's met1 to the nearest capm
    variable cap_s              2.00   ;# capm.2a            capm to capm, above the least 0.84 so that plates stay apart
    variable lead_w             1.00   ;# not a rule, met4 lead from a top plate
    variable column_off         2.00   ;# capm.11            a switch's edge to its met3 column, clear of a capm inside it
    variable column_pitch       1.00   ;# met3.2             met3 columns beside a switch, their via pads apart
    variable bus_pitch          0.80   ;# met2.2             met2 buses under the switches, their via pads apart
    variable block_s            1.50   ;# not a rule, space between the sampler's blocks
    variable plate_via_pitch    5.00   ;# not a rule, vias from the bottom plate down to the ring
    variable dummy_row_pitch    2.10   ;# difftap.3          rail to rail of the dummy rows
    variable dummy_lift         0.55   ;# licon.9 + psdm.5a  rail's top to a dummy's diffusion, its gate contact clear of the tap
    variable short_margin       1.00   ;# difftap.3          the short switch's strips to its tap rail and its gate contact
    variable short_line_s       0.40   ;# met1.2             gate bar to the met1 line of a net's contacts
}
