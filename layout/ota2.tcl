source layout/ota.tcl

# The pair's single 4 um finger is split into 2 um units for the common centroid. In the
# schematic the split moves the gain by under 0.1 dB and the margin by 0.1 degree.
ota_draw ota2 {
    pair_w 2
    pair_rows {{D B A D} {D A B D}}
    tail_nf 2
    tail_rows 2
    fold_rows {{A B B A}}
    casc_w 4
    casc_nf 1
    mirror_w 2
}
quit -noprompt
