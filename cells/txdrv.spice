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

.ends
