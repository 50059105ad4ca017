# bgr_core device cells
# Each device is drawn by Magic's own sky130 generator into a named cell and written as
# GDS in the current folder. _draw is called directly: gencell adds random suffixes.
proc mk {cell dev params} {
    load $cell -silent
    box 0 0 0 0
    sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] $params]
    select clear
    save $cell
    gds write $cell.gds
    puts "wrote $cell.gds"
}

# pnp array
mk dev_pnp sky130_fd_pr__pnp_05v5_W3p40L3p40 {}

# resistor units and partial pieces
mk dev_res44 sky130_fd_pr__res_high_po_0p69 {w 0.69 l 44}

# Take each partial length from bgr_core.py, where it is set once.
set layout_file [open [file join [file dirname [info script]] bgr_core.py]]
set layout_text [read $layout_file]
close $layout_file
foreach piece {R0 R2} {
    if {![regexp "${piece}_PARTIAL_LENGTH = (\[0-9.\]+)" $layout_text -> length]} {
        error "no ${piece}_PARTIAL_LENGTH in bgr_core.py"
    }
    mk dev_res[string map {. p} [format %g $length]] sky130_fd_pr__res_high_po_0p69 [list w 0.69 l $length]
}

# mirror
mk dev_p4l20 sky130_fd_pr__pfet_01v8_lvt {w 4 l 20 nf 1 viagb 100}

# capacitors
mk dev_mim44 sky130_fd_pr__cap_mim_m3_1 {w 44 l 44}

# amplifier
mk dev_n8l8 sky130_fd_pr__nfet_01v8_lvt {w 8 l 8 nf 1 viagb 100}
mk dev_p2l10 sky130_fd_pr__pfet_01v8_lvt {w 2 l 10 nf 1 viagb 100}
mk dev_p1l20 sky130_fd_pr__pfet_01v8_lvt {w 1 l 20 nf 1 viagb 100}
mk dev_p12l20 sky130_fd_pr__pfet_01v8_lvt {w 12 l 20 nf 1 viagb 100}
mk dev_n12l20 sky130_fd_pr__nfet_01v8_lvt {w 12 l 20 nf 1 viagb 100}
mk dev_p16l20 sky130_fd_pr__pfet_01v8_lvt {w 16 l 20 nf 1 viagb 100}
mk dev_p16l4 sky130_fd_pr__pfet_01v8_lvt {w 16 l 4 nf 1 viagb 100}
mk dev_p1l4 sky130_fd_pr__pfet_01v8_lvt {w 1 l 4 nf 1 viagb 100}
mk dev_n0p5l8 sky130_fd_pr__nfet_01v8_lvt {w 0.5 l 8 nf 1 viagb 100}
mk dev_p1l1 sky130_fd_pr__pfet_01v8 {w 1 l 1 nf 1 viagb 100}
mk dev_p0p42l0p5 sky130_fd_pr__pfet_01v8 {w 0.42 l 0.5 nf 1 viagb 100}
mk dev_n0p42l1 sky130_fd_pr__nfet_01v8 {w 0.42 l 1 nf 1 viagb 100}
mk dev_n3p6l20 sky130_fd_pr__nfet_01v8_lvt {w 3.6 l 20 nf 1 viagb 100}
mk dev_n10l1 sky130_fd_pr__nfet_01v8_lvt {w 10 l 1 nf 1 viagb 100}
mk dev_n0p5l20 sky130_fd_pr__nfet_01v8_lvt {w 0.5 l 20 nf 1 viagb 100}
mk dev_mim60 sky130_fd_pr__cap_mim_m3_1 {w 60 l 60}

# power-down switches
mk dev_p20l0p5 sky130_fd_pr__pfet_01v8 {w 20 l 0.5 nf 1 viagb 100}
mk dev_p1l0p5 sky130_fd_pr__pfet_01v8 {w 1 l 0.5 nf 1 viagb 100}
mk dev_n0p42l0p5 sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 nf 1 viagb 100}
mk dev_n1l0p5 sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 viagb 100}
mk dev_n0p42l8 sky130_fd_pr__nfet_01v8 {w 0.42 l 8 nf 1 viagb 100}

# output trim: units, fine pieces, shunts (w is one finger's)
mk dev_res2p85 sky130_fd_pr__res_high_po_2p85 {w 2.85 l 33.41}
mk dev_fine16p3 sky130_fd_pr__res_high_po_5p73 {w 5.73 l 16.30}
mk dev_fine7p58 sky130_fd_pr__res_high_po_5p73 {w 5.73 l 7.58}
mk dev_fine3p22 sky130_fd_pr__res_high_po_5p73 {w 5.73 l 3.22}
mk dev_n25l0p15f4 sky130_fd_pr__nfet_01v8 {w 25 l 0.15 nf 4}

quit -noprompt
