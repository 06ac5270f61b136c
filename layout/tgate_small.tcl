set cell tgate_small
set wn 0.42
set wp 1.0
source layout/tgate.tcl
