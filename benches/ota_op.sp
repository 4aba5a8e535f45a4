* ota_op.sp    hpf1_ota operating point, DC gain and GBW
* ------------------------------------------------------------------------
* The runner puts the models, the hpf1_ota netlist, .temp and the
* parameters vdd, fs, vref and cload after this title.

* ---------------------------------------------------------------- conditions
* iref_ua must equal ibias_ua of the design file, whose mirror ratios assume it.
.param iref_ua  = 20
.param vcm      = 0.9
.param vcmi     = 0.35
.param cs       = 4p
.param ci       = {2*cs}
.param cr       = {4*cs}
.param tper     = {1/fs}
.param thalf    = {tper/2}
.param tedge    = 0.2n
.param tgap     = 0.8n
.param cycles   = 40

* Timing goes to the const plot, which every later plot can read.
.csparam tper      = {tper}
.csparam tstep     = {tper/200}
.csparam tstop     = {cycles*tper}
.csparam tsettled  = {(cycles-1)*tper}
.csparam tsample   = {cycles*tper-thalf-tgap-2*tedge}
.csparam tprevious = {(cycles-1)*tper-thalf-tgap-2*tedge}
.csparam beta      = {ci/(ci+cs+cr)}

* ---------------------------------------------------------------- device
xdut inp inn outp outn vcm ibias ck1 ck1b ck2 ck2b vdd 0 hpf1_ota

* The CMFB node is inside the cell, so it is made global to reach its hold.
.global cmc

* ---------------------------------------------------------------- supplies
* The reference current comes from its own source, so i(vdd) is the cell's alone.
vdd    vdd   0  dc {vdd}
vsref  vsup  0  dc {vdd}
iref   vsup  ibias  dc {iref_ua*1u}
vvcm   vcm   0  dc {vcm}

* ---------------------------------------------------------------- clocks
* Phase 1 at time zero, which is also the held phase of the AC analysis.
vck1   ck1   0  dc {vdd} pulse({vdd} 0 {thalf-tgap-tedge} {tedge} {tedge} {thalf+tgap-tedge} {tper})
vck1b  ck1b  0  dc 0     pulse(0 {vdd} {thalf-tgap-tedge} {tedge} {tedge} {thalf+tgap-tedge} {tper})
vck2   ck2   0  dc 0     pulse(0 {vdd} {thalf} {tedge} {tedge} {thalf-tgap-3*tedge} {tper})
vck2b  ck2b  0  dc {vdd} pulse({vdd} 0 {thalf} {tedge} {tedge} {thalf-tgap-3*tedge} {tper})

* ---------------------------------------------------------------- held nodes
* 1e9 H holds a node at DC and leaves it free in the transient and in AC.
lhp    inp   hinp  1e9
vhp    hinp  0     dc {vcmi}
lhn    inn   hinn  1e9
vhn    hinn  0     dc {vcmi}
lhc    cmc   hcmc  1e9
vhc    hcmc  0     dc 0.6

* ---------------------------------------------------------------- stimulus and load
* Each output carries the next stage's cload and Ci in series with Cs and Cr,
* the load of phase 2 with the loop opened at the summing node.
cip    inp   acp   1
vacp   acp   0     dc 0 ac 0.5
cin    inn   acn   1
vacn   acn   0     dc 0 ac 0.5 180
clp    outp  0     {cload+ci*(cs+cr)/(ci+cs+cr)}
cln    outn  0     {cload+ci*(cs+cr)/(ci+cs+cr)}

.control
set num_threads = 1

* ---------------------------------------------------------------- CMFB start
op
let start = v(ibias)
alter vhc dc = $&start

* ---------------------------------------------------------------- CMFB settling
tran $&tstep $&tstop 0 $&tstep
meas tran supply_avg avg i(vdd) from=$&tsettled to=$&tstop
meas tran outp_end   find v(outp) at=$&tsample
meas tran outn_end   find v(outn) at=$&tsample
meas tran cmc_end    find v(cmc)  at=$&tsample
meas tran cmc_prev   find v(cmc)  at=$&tprevious

* A measure that failed leaves its vector missing, and these lines then void the run.
set supply_ma    = "$&(-supply_avg * 1e3)"
set outp_end     = "$&outp_end"
set outn_end     = "$&outn_end"
set outcm_v      = "$&((outp_end + outn_end) / 2)"
set cmc_v        = "$&cmc_end"
set cmc_drift_mv = "$&((cmc_end - cmc_prev) * 1e3)"

* ---------------------------------------------------------------- held operating point
* Phase 1 is held with the CMFB node at its value at the end of phase 1.
alter vhc dc = $cmc_v
op

let held = vector(2)
let held[0] = abs(v(outp) - $outp_end)
let held[1] = abs(v(outn) - $outn_end)
let hold_error_mv = 1e3 * vecmax(held)
let vcmi_v    = (v(inp) + v(inn)) / 2
let outcm_op_v = (v(outp) + v(outn)) / 2
let ibias_v   = v(ibias)
let tail_v    = v(xdut.tail)
let fold_v    = v(xdut.foldp)
let src_v     = v(xdut.srcp)
let vbp_v     = v(xdut.vbp)
let vbpc_v    = v(xdut.vbpc)
let vbnc_v    = v(xdut.vbnc)

* branch currents
let tail_ma  = abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[id]) * 1e3
let inp_ma   = abs(@m.xdut.xminp.msky130_fd_pr__pfet_01v8[id]) * 1e3
let inn_ma   = abs(@m.xdut.xminn.msky130_fd_pr__pfet_01v8[id]) * 1e3
let psrcp_ma = abs(@m.xdut.xmpsp.msky130_fd_pr__pfet_01v8[id]) * 1e3
let psrcn_ma = abs(@m.xdut.xmpsn.msky130_fd_pr__pfet_01v8[id]) * 1e3
let ncasp_ma = abs(@m.xdut.xmncp.msky130_fd_pr__nfet_01v8[id]) * 1e3
let ncasn_ma = abs(@m.xdut.xmncn.msky130_fd_pr__nfet_01v8[id]) * 1e3
let sinkp_ma = abs(@m.xdut.xmskp.msky130_fd_pr__nfet_01v8[id]) * 1e3
let sinkn_ma = abs(@m.xdut.xmskn.msky130_fd_pr__nfet_01v8[id]) * 1e3
let bias_ua  = (abs(@m.xdut.xmb3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmb4.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmb7.msky130_fd_pr__pfet_01v8[id])) * 1e6

* small-signal figures
let gm_pair_ms   = @m.xdut.xminp.msky130_fd_pr__pfet_01v8[gm] * 1e3
let gmid_pair    = @m.xdut.xminp.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xdut.xminp.msky130_fd_pr__pfet_01v8[id])
let gmid_ncas    = @m.xdut.xmncp.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xdut.xmncp.msky130_fd_pr__nfet_01v8[id])
let gmid_pcas    = @m.xdut.xmpcp.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xdut.xmpcp.msky130_fd_pr__pfet_01v8[id])
let gmid_psrc    = @m.xdut.xmpsp.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xdut.xmpsp.msky130_fd_pr__pfet_01v8[id])
let gmid_sink    = @m.xdut.xmskp.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xdut.xmskp.msky130_fd_pr__nfet_01v8[id])
let cin_pair_pf  = @m.xdut.xminp.msky130_fd_pr__pfet_01v8[cgg] * 1e12

* saturation margin of the core, |vds| - |vdsat|
let sat_tail_mv  = 1e3 * (abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_inp_mv   = 1e3 * (abs(@m.xdut.xminp.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xdut.xminp.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_inn_mv   = 1e3 * (abs(@m.xdut.xminn.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xdut.xminn.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_psrcp_mv = 1e3 * (abs(@m.xdut.xmpsp.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xdut.xmpsp.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_psrcn_mv = 1e3 * (abs(@m.xdut.xmpsn.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xdut.xmpsn.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_pcasp_mv = 1e3 * (abs(@m.xdut.xmpcp.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xdut.xmpcp.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_pcasn_mv = 1e3 * (abs(@m.xdut.xmpcn.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xdut.xmpcn.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_ncasp_mv = 1e3 * (abs(@m.xdut.xmncp.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xmncp.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_ncasn_mv = 1e3 * (abs(@m.xdut.xmncn.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xmncn.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_sinkp_mv = 1e3 * (abs(@m.xdut.xmskp.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xmskp.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_sinkn_mv = 1e3 * (abs(@m.xdut.xmskn.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xmskn.msky130_fd_pr__nfet_01v8[vdsat]))
let margins = vector(11)
let margins[0]  = sat_tail_mv
let margins[1]  = sat_inp_mv
let margins[2]  = sat_inn_mv
let margins[3]  = sat_psrcp_mv
let margins[4]  = sat_psrcn_mv
let margins[5]  = sat_pcasp_mv
let margins[6]  = sat_pcasn_mv
let margins[7]  = sat_ncasp_mv
let margins[8]  = sat_ncasn_mv
let margins[9]  = sat_sinkp_mv
let margins[10] = sat_sinkn_mv
let sat_margin_mv = vecmin(margins)

* saturation margin of the cascoded bias mirrors
let bias_margins = vector(6)
let bias_margins[0] = abs(@m.xdut.xmb1.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
let bias_margins[1] = abs(@m.xdut.xmb1c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmb1c.msky130_fd_pr__nfet_01v8[vdsat])
let bias_margins[2] = abs(@m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vdsat])
let bias_margins[3] = abs(@m.xdut.xmb6c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmb6c.msky130_fd_pr__nfet_01v8[vdsat])
let bias_margins[4] = abs(@m.xdut.xmb3.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xdut.xmb3.msky130_fd_pr__pfet_01v8[vdsat])
let bias_margins[5] = abs(@m.xdut.xmb4.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xdut.xmb4.msky130_fd_pr__pfet_01v8[vdsat])
let sat_bias_mv = 1e3 * vecmin(bias_margins)

* ---------------------------------------------------------------- open-loop gain
ac dec 40 1 10g
let gain      = v(outp) - v(outn)
let gain_db   = db(gain)
let phase_deg = 180 / pi * cph(gain)
let loop_db   = gain_db + db(beta)
meas ac a0_db         find gain_db at=10
meas ac gbw_hz        when gain_db=0 fall=1
meas ac phase_gbw     find phase_deg when gain_db=0 fall=1
meas ac ugf_hz        when loop_db=0 fall=1
meas ac phase_ugf     find phase_deg when loop_db=0 fall=1
let gbw_mhz         = gbw_hz / 1e6
let pm_gbw_deg      = 180 + phase_gbw
let loop_ugf_mhz    = ugf_hz / 1e6
let loop_pm_deg     = 180 + phase_ugf

* ---------------------------------------------------------------- figures
echo "supply_ma = $supply_ma"
echo "bias_ua = $&op2.bias_ua"
echo "tail_ma = $&op2.tail_ma"
echo "inp_ma = $&op2.inp_ma"
echo "inn_ma = $&op2.inn_ma"
echo "psrcp_ma = $&op2.psrcp_ma"
echo "psrcn_ma = $&op2.psrcn_ma"
echo "ncasp_ma = $&op2.ncasp_ma"
echo "ncasn_ma = $&op2.ncasn_ma"
echo "sinkp_ma = $&op2.sinkp_ma"
echo "sinkn_ma = $&op2.sinkn_ma"
echo "outcm_v = $outcm_v"
echo "outcm_op_v = $&op2.outcm_op_v"
echo "vcmi_v = $&op2.vcmi_v"
echo "cmc_v = $cmc_v"
echo "ibias_v = $&op2.ibias_v"
echo "cmc_drift_mv = $cmc_drift_mv"
echo "hold_error_mv = $&op2.hold_error_mv"
echo "tail_v = $&op2.tail_v"
echo "fold_v = $&op2.fold_v"
echo "src_v = $&op2.src_v"
echo "vbp_v = $&op2.vbp_v"
echo "vbpc_v = $&op2.vbpc_v"
echo "vbnc_v = $&op2.vbnc_v"
echo "gm_pair_ms = $&op2.gm_pair_ms"
echo "gmid_pair = $&op2.gmid_pair"
echo "gmid_pcas = $&op2.gmid_pcas"
echo "gmid_ncas = $&op2.gmid_ncas"
echo "gmid_psrc = $&op2.gmid_psrc"
echo "gmid_sink = $&op2.gmid_sink"
echo "cin_pair_pf = $&op2.cin_pair_pf"
echo "sat_tail_mv = $&op2.sat_tail_mv"
echo "sat_inp_mv = $&op2.sat_inp_mv"
echo "sat_inn_mv = $&op2.sat_inn_mv"
echo "sat_psrcp_mv = $&op2.sat_psrcp_mv"
echo "sat_psrcn_mv = $&op2.sat_psrcn_mv"
echo "sat_pcasp_mv = $&op2.sat_pcasp_mv"
echo "sat_pcasn_mv = $&op2.sat_pcasn_mv"
echo "sat_ncasp_mv = $&op2.sat_ncasp_mv"
echo "sat_ncasn_mv = $&op2.sat_ncasn_mv"
echo "sat_sinkp_mv = $&op2.sat_sinkp_mv"
echo "sat_sinkn_mv = $&op2.sat_sinkn_mv"
echo "sat_margin_mv = $&op2.sat_margin_mv"
echo "sat_bias_mv = $&op2.sat_bias_mv"
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_gbw_deg = $&pm_gbw_deg"
echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "loop_pm_deg = $&loop_pm_deg"
.endc

.end
