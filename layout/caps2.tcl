set cell caps2
set unit 3.8
set input in
source layout/caps.tcl
