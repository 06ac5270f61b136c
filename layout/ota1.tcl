source layout/ota.tcl

# Every device keeps the schematic's finger width, and so its model bin: the PMOS cascodes
# are two 5 um units a side, the tail 20 fingers of 2.2 um (22 bias units) and the folding
# sources 12 fingers of 3.79 um a side (13 bias units).
ota_draw ota1 {
    pair_w 8
    pair_l 0.35
    pair_rows {{D B A A B D} {D A B B A D}}
    tail_nf 5
    tail_rows 4
    tail_w 2.2
    fold_rows {{B A A B B A} {A B B A A B}}
    fold_w 3.79
    casc_w 5
    casc_l 0.5
    casc_nf 1
    mirror_w 2
    mirror_l 0.5
    mirror_casc_w 4
    mirror_casc_l 0.5
}
quit -noprompt
