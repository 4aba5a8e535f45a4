* ota_devices.sp    hpf1_ota device currents and saturation margins
* ------------------------------------------------------------------------
* The runner puts the models, the hpf1_ota netlist, .temp and the
* parameters vdd, fs, vref and cload after this title. The deck reads
* device parameters, which only the schematic netlist names.

* ---------------------------------------------------------------- conditions
* iref_ua must equal ibias_ua of the design file, whose mirror ratios assume it.
.param iref_ua  = 40
.param vcm      = 0.9
.param vcmi     = 0.35
.csparam vcm_target = {vcm}

* ---------------------------------------------------------------- device
xdut inp inn outp outn vcm ibias ck1 ck1b ck2 ck2b vdd 0 hpf1_ota
.global cmc

* ---------------------------------------------------------------- sources
* Phase 2 is held. The CMFB node is swept for outputs at vcm, as the
* refresh brings them in the clocked circuit.
vdd    vdd   0     dc {vdd}
vsref  vsup  0     dc {vdd}
iref   vsup  ibias dc {iref_ua*1u}
vvcm   vcm   0     dc {vcm}
vck1   ck1   0     dc 0
vck1b  ck1b  0     dc {vdd}
vck2   ck2   0     dc {vdd}
vck2b  ck2b  0     dc 0
vinp   inp   0     dc {vcmi}
vinn   inn   0     dc {vcmi}
vcmc   cmc   0     dc 0.8

.control
set num_threads = 1

* ---------------------------------------------------------------- CMFB node
op
let coarse_low  = v(ibias) - 0.05
let coarse_high = v(ibias) + 0.05
dc vcmc $&coarse_low $&coarse_high 1m
let outcm = (v(outp) + v(outn)) / 2
meas dc cmc_coarse when outcm=$&vcm_target cross=1
let fine_low  = cmc_coarse - 1m
let fine_high = cmc_coarse + 1m
dc vcmc $&fine_low $&fine_high 2u
let outcm = (v(outp) + v(outn)) / 2
meas dc cmc_held when outcm=$&vcm_target cross=1
alter vcmc dc = $&cmc_held
op

* ---------------------------------------------------------------- currents
let outcm_v  = (v(outp) + v(outn)) / 2
let tail_ma  = abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[id]) * 1e3
let input_ma = abs(@m.xdut.xminp.msky130_fd_pr__pfet_01v8[id]) * 1e3
let psrc_ma  = abs(@m.xdut.xmpsp.msky130_fd_pr__pfet_01v8[id]) * 1e3
let ncas_ma  = abs(@m.xdut.xmncp.msky130_fd_pr__nfet_01v8[id]) * 1e3
let sink_ma  = abs(@m.xdut.xmskp.msky130_fd_pr__nfet_01v8[id]) * 1e3
let supply_ma = -i(vdd) * 1e3

* ---------------------------------------------------------------- small signal
let gm_input_ms = @m.xdut.xminp.msky130_fd_pr__pfet_01v8[gm] * 1e3
let gm_id_input = @m.xdut.xminp.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xdut.xminp.msky130_fd_pr__pfet_01v8[id])
let gm_ncas_ms  = (@m.xdut.xmncp.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xmncp.msky130_fd_pr__nfet_01v8[gmbs]) * 1e3
let gds_fold_ms = (@m.xdut.xmskp.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xminn.msky130_fd_pr__pfet_01v8[gds]) * 1e3
let cgg_input_pf = @m.xdut.xminp.msky130_fd_pr__pfet_01v8[cgg] * 1e12

* ---------------------------------------------------------------- saturation margins
* |vds| - |vdsat| of one device of each matched pair, in mV
let sat_tail_mv  = 1e3 * (abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_input_mv = 1e3 * (abs(@m.xdut.xminp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xminp.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_psrc_mv  = 1e3 * (abs(@m.xdut.xmpsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpsp.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_pcas_mv  = 1e3 * (abs(@m.xdut.xmpcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpcp.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_ncas_mv  = 1e3 * (abs(@m.xdut.xmncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmncp.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_sink_mv  = 1e3 * (abs(@m.xdut.xmskp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmskp.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_mb1_mv   = 1e3 * (abs(@m.xdut.xmb1.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xmb1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_mb1c_mv  = 1e3 * (abs(@m.xdut.xmb1c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmb1c.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_mb2_mv   = 1e3 * (abs(@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_mb2c_mv  = 1e3 * (abs(@m.xdut.xmb2c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmb2c.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_mb3_mv   = 1e3 * (abs(@m.xdut.xmb3.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xdut.xmb3.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_mb3c_mv  = 1e3 * (abs(@m.xdut.xmb3c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmb3c.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_mb4_mv   = 1e3 * (abs(@m.xdut.xmb4.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xdut.xmb4.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_mb4c_mv  = 1e3 * (abs(@m.xdut.xmb4c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmb4c.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_mb5_mv   = 1e3 * (abs(@m.xdut.xmb5.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xmb5.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_mb6_mv   = 1e3 * (abs(@m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_mb7_mv   = 1e3 * (abs(@m.xdut.xmb7.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xdut.xmb7.msky130_fd_pr__pfet_01v8[vdsat]))

let core = vector(6)
let core[0] = sat_tail_mv
let core[1] = sat_input_mv
let core[2] = sat_psrc_mv
let core[3] = sat_pcas_mv
let core[4] = sat_ncas_mv
let core[5] = sat_sink_mv
let sat_core_mv = vecmin(core)

let bias = vector(11)
let bias[0]  = sat_mb1_mv
let bias[1]  = sat_mb1c_mv
let bias[2]  = sat_mb2_mv
let bias[3]  = sat_mb2c_mv
let bias[4]  = sat_mb3_mv
let bias[5]  = sat_mb3c_mv
let bias[6]  = sat_mb4_mv
let bias[7]  = sat_mb4c_mv
let bias[8]  = sat_mb5_mv
let bias[9]  = sat_mb6_mv
let bias[10] = sat_mb7_mv
let sat_bias_mv = vecmin(bias)

* ---------------------------------------------------------------- figures
echo "outcm_v = $&outcm_v"
echo "supply_ma = $&supply_ma"
echo "tail_ma = $&tail_ma"
echo "input_ma = $&input_ma"
echo "psrc_ma = $&psrc_ma"
echo "ncas_ma = $&ncas_ma"
echo "sink_ma = $&sink_ma"
echo "gm_input_ms = $&gm_input_ms"
echo "gm_id_input = $&gm_id_input"
echo "gm_ncas_ms = $&gm_ncas_ms"
echo "gds_fold_ms = $&gds_fold_ms"
echo "cgg_input_pf = $&cgg_input_pf"
echo "sat_tail_mv = $&sat_tail_mv"
echo "sat_input_mv = $&sat_input_mv"
echo "sat_psrc_mv = $&sat_psrc_mv"
echo "sat_pcas_mv = $&sat_pcas_mv"
echo "sat_ncas_mv = $&sat_ncas_mv"
echo "sat_sink_mv = $&sat_sink_mv"
echo "sat_mb1_mv = $&sat_mb1_mv"
echo "sat_mb1c_mv = $&sat_mb1c_mv"
echo "sat_mb2_mv = $&sat_mb2_mv"
echo "sat_mb2c_mv = $&sat_mb2c_mv"
echo "sat_mb3_mv = $&sat_mb3_mv"
echo "sat_mb3c_mv = $&sat_mb3c_mv"
echo "sat_mb4_mv = $&sat_mb4_mv"
echo "sat_mb4c_mv = $&sat_mb4c_mv"
echo "sat_mb5_mv = $&sat_mb5_mv"
echo "sat_mb6_mv = $&sat_mb6_mv"
echo "sat_mb7_mv = $&sat_mb7_mv"
echo "sat_core_mv = $&sat_core_mv"
echo "sat_bias_mv = $&sat_bias_mv"
.endc

.end
