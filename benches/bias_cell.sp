k'-generator alone: current and start-up on a supply ramp

* supply ramp from 0 to vdd in 10 us through 10 ohm
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10

* R_B as the array draws it, 25 strips of high poly in series
xrb1 rb_top n1 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb2 n1 n2 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb3 n2 n3 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb4 n3 n4 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb5 n4 n5 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb6 n5 n6 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb7 n6 n7 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb8 n7 n8 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb9 n8 n9 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb10 n9 n10 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb11 n10 n11 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb12 n11 n12 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb13 n12 n13 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb14 n13 n14 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb15 n14 n15 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb16 n15 n16 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb17 n16 n17 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb18 n17 n18 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb19 n18 n19 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb20 n19 n20 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb21 n20 n21 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb22 n21 n22 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb23 n22 n23 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb24 n23 n24 0 sky130_fd_pr__res_high_po_1p41 l=96.5
xrb25 n24 rb_r 0 sky130_fd_pr__res_high_po_1p41 l=96.5

* sense I_B where it leaves R_B
vsense rb_r rb_bot dc 0

xbias vdd 0 rb_top rb_bot vbn vbp medro_bias

.control
set num_threads=1
save vdd vbn vbp vsense#branch

* ramp the supply from the zero state
tran 20n 40u uic
let ib = i(vsense)

* take the final current and the last time it is more than 5% off
meas tran ib_final avg ib from=35u to=40u
let ib_ua = ib_final * 1e6
meas tran t_start when ib=0.95*ib_final cross=last
let t_start_us = t_start * 1e6
echo "ib_ua = $&ib_ua"
echo "t_start_us = $&t_start_us"
.endc
.end
