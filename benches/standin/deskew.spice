* deskew stand-in
.subckt deskew ckp ckn c0 c1 c2 c3 c4 c5 c6 en clke clko vdd vss
.model load_switch sw vt=0.6 vh=0.1 ron=50 roff=1e12
xinv_e0 e0 ckp vdd vss sg13g2_inv_1
sload_e0 e0 load_e0 c0 vss load_switch
cload_e0 load_e0 vss 2f
xinv_e1 e1 e0 vdd vss sg13g2_inv_1
sload_e1 e1 load_e1 c1 vss load_switch
cload_e1 load_e1 vss 4f
xinv_e2 e2 e1 vdd vss sg13g2_inv_1
sload_e2 e2 load_e2 c2 vss load_switch
cload_e2 load_e2 vss 8f
xinv_e3 e3 e2 vdd vss sg13g2_inv_1
sload_e3 e3 load_e3 c3 vss load_switch
cload_e3 load_e3 vss 16f
xinv_e4 e4 e3 vdd vss sg13g2_inv_1
sload_e4 e4 load_e4 c4 vss load_switch
cload_e4 load_e4 vss 32f
xinv_e5 e5 e4 vdd vss sg13g2_inv_1
sload_e5 e5 load_e5 c5 vss load_switch
cload_e5 load_e5 vss 64f
xinv_e6 e6 e5 vdd vss sg13g2_inv_1
sload_e6 e6 load_e6 c6 vss load_switch
cload_e6 load_e6 vss 128f
xinv_e7 e7 e6 vdd vss sg13g2_inv_1
xout_e clke e7 vdd vss sg13g2_buf_4
xinv_o0 o0 ckn vdd vss sg13g2_inv_1
sload_o0 o0 load_o0 c0 vss load_switch
cload_o0 load_o0 vss 2f
xinv_o1 o1 o0 vdd vss sg13g2_inv_1
sload_o1 o1 load_o1 c1 vss load_switch
cload_o1 load_o1 vss 4f
xinv_o2 o2 o1 vdd vss sg13g2_inv_1
sload_o2 o2 load_o2 c2 vss load_switch
cload_o2 load_o2 vss 8f
xinv_o3 o3 o2 vdd vss sg13g2_inv_1
sload_o3 o3 load_o3 c3 vss load_switch
cload_o3 load_o3 vss 16f
xinv_o4 o4 o3 vdd vss sg13g2_inv_1
sload_o4 o4 load_o4 c4 vss load_switch
cload_o4 load_o4 vss 32f
xinv_o5 o5 o4 vdd vss sg13g2_inv_1
sload_o5 o5 load_o5 c5 vss load_switch
cload_o5 load_o5 vss 64f
xinv_o6 o6 o5 vdd vss sg13g2_inv_1
sload_o6 o6 load_o6 c6 vss load_switch
cload_o6 load_o6 vss 128f
xinv_o7 o7 o6 vdd vss sg13g2_inv_1
xout_o clko o7 vdd vss sg13g2_buf_4
.ends deskew
