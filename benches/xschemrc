source [file dirname [file normalize [info script]]]/../xschem/xschemrc
set top_is_subckt 0
