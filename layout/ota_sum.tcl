# Summer's folded-cascode OTA: the ota layout with twice the fingers and no load capacitors
set cell ota_sum
source [file join [file dirname [info script]] ota.tcl]
