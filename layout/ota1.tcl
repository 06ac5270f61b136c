source layout/ota.tcl

ota_draw ota1 {
    pair_w 4
    pair_rows {{D B A A B D} {D A B B A D}}
    tail_nf 4
    tail_rows 3
    fold_rows {{B A A B B A} {A B B A A B}}
    casc_w 5
    casc_nf 2
    mirror_w 5
}
quit -noprompt
