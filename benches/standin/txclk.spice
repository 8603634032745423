* txclk stand-in from standard cells
.subckt txclk ck1g ck1gb por ck500 ck500b ck250 ck250b ck125 vdd vss
xreset reset_b por vdd vss sg13g2_inv_1
xdiv2 q500 q500_b ck1g q500_b reset_b vdd vss sg13g2_dfrbp_1
xdiv4 q250 q250_b q500 q250_b reset_b vdd vss sg13g2_dfrbp_1
xdiv8 q125 q125_b q250 q125_b reset_b vdd vss sg13g2_dfrbp_1
xb500 ck500 q500 vdd vss sg13g2_buf_2
xb500b ck500b q500_b vdd vss sg13g2_buf_2
xb250 ck250 q250 vdd vss sg13g2_buf_2
xb250b ck250b q250_b vdd vss sg13g2_buf_2
xb125 ck125 q125 vdd vss sg13g2_buf_2
.ends txclk
