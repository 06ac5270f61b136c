source layout/ota.tcl

# Each PMOS cascode is two units of two 10 um fingers, which keeps the schematic's finger
# width and so its model bin.
ota_draw ota1 {
    pair_w 4
    pair_rows {{D B A A B D} {D A B B A D}}
    tail_nf 4
    tail_rows 3
    fold_rows {{B A A B B A} {A B B A A B}}
    casc_w 10
    casc_l 0.5
    casc_nf 2
    mirror_w 5
    mirror_casc_w 10
    mirror_casc_l 1
}
quit -noprompt
