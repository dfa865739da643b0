source [file join [file dirname [info script]] pairs.tcl]

place_pair u_pre u_pre_sw 40.32 2
place_pair u_main u_main_sw 40.32 5
