source layout/ota.tcl

# The pair's single 3.6 um finger is split into 1.8 um units for the common centroid.
ota_draw ota2 {
    pair_w 1.8
    pair_l 0.65
    pair_rows {{D B A D} {D A B D}}
    tail_nf 2
    tail_rows 2
    fold_rows {{A B B A}}
    casc_w 4
    casc_nf 1
    casc_l 0.25
    mirror_w 1
    mirror_l 0.5
    mirror_casc_w 2
}
quit -noprompt
