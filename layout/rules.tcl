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
