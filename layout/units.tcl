proc unit {name device params} {
    load $name
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    save $name
    gds write $name
}

# MOS ROWS
# The generator leaves every finger's contacts apart, so each row is wired
# finger by finger in the layout script. w is per finger.
unit pair_row sky130_fd_pr__pfet_01v8 {w 10 l 1 nf 34 viagl 100}
unit source_row sky130_fd_pr__pfet_01v8 {w 4 l 2 nf 37 viagl 100}
unit mirror_row sky130_fd_pr__nfet_01v8 {w 6 l 12 nf 10 viagl 100}
unit driver_row sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 4 viagl 100}

# SMALL MOS
# Gate contact at the top only, so the drain can leave downwards.
unit n_2_0p5 sky130_fd_pr__nfet_01v8 {w 2 l 0.5 botc 0 viagl 100}
unit n_1_0p5 sky130_fd_pr__nfet_01v8 {w 1 l 0.5 botc 0 viagl 100}
unit n_1_0p15 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 botc 0 viagl 100}
unit n_0p5_0p5 sky130_fd_pr__nfet_01v8 {w 0.5 l 0.5 botc 0 viagl 100}
unit n_0p5_0p15 sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 botc 0 viagl 100}
unit p_1_4 sky130_fd_pr__pfet_01v8 {w 1 l 4 botc 0 viagl 100}
unit p_1_0p15 sky130_fd_pr__pfet_01v8 {w 1 l 0.15 botc 0 viagl 100}

# RESISTORS
# Eight strips in one ring: dummy, two reset segments, four Rf segments, dummy.
unit rf_array sky130_fd_pr__res_high_po_0p69 {l 52 nx 8 viagt 100}
unit null_res sky130_fd_pr__res_high_po_0p69 {l 12 nx 1}

# MIM ARRAYS
unit cf_array sky130_fd_pr__cap_mim_m3_1 {w 27 l 27 nx 4 ny 1}
unit cc_array sky130_fd_pr__cap_mim_m3_1 {w 40 l 40 nx 2 ny 1}
unit hold_cap sky130_fd_pr__cap_mim_m3_1 {w 32 l 32 nx 1 ny 1}

quit -noprompt
