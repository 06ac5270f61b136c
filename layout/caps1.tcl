set cell caps1
set unit 7.75
set input cap
source layout/caps.tcl
