* Transmitter driver

.include txdrv/bias.spice
.include txdrv/predriver.spice
.include txdrv/output_stage.spice
.include txdrv/termination.spice
.include txdrv/cmfb.spice

.subckt txdrv inp inn en vref padp padn vdd vss
xbias en vref enable_n ref_p ref_n ref_shifted gm_p gm_n vdd vss txdrv_bias
xpredriver inp inn ref_p ref_n gate_np gate_nn gate_pp gate_pn vdd vss txdrv_predriver
xoutput gate_np gate_nn gate_pp gate_pn ref_p ref_n trim_p trim_n padp padn vdd vss txdrv_output_stage
xtermination padp padn tap vss txdrv_termination
xcmfb tap ref_shifted en enable_n ref_p ref_n gm_n trim_p trim_n vdd vss txdrv_cmfb

* Estimated wire loads
cw_gate_np gate_np vss 8f ; 40 um from the predriver to the NMOS switch gates
cw_gate_nn gate_nn vss 8f ; matched route
cw_gate_pp gate_pp vss 8f ; 40 um from the predriver to the PMOS switch gates
cw_gate_pn gate_pn vss 8f ; matched route
cw_padp padp vss 15f ; 80 um of wide strap to the pad
cw_padn padn vss 15f ; matched strap
cw_tap tap vss 10f ; short wide strap to the tap capacitors
.ends
