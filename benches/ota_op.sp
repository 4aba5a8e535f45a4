* ota_op.sp    hpf1_ota operating point, DC gain and GBW
* ------------------------------------------------------------------------
* The runner puts the models, the hpf1_ota netlist, .temp and the
* parameters vdd, fs, vref and cload after this title.

* ---------------------------------------------------------------- conditions
* iref_ua must equal ibias_ua of the design file, whose mirror ratios assume it.
.param iref_ua = 20
.param vcm     = 0.9
.param vcmi    = 0.35
.param tper    = {1/fs}
.param thalf   = {tper/2}
.param tedge   = 0.2n
.param tgap    = 0.8n
.param cycles  = 40
.csparam tper    = {tper}
.csparam thalf   = {thalf}
.csparam tedge   = {tedge}
.csparam tgap    = {tgap}
.csparam cycles  = {cycles}

* The CMFB node is inside the cell, so it is made global to reach its hold.
.global cmc

* ---------------------------------------------------------------- device
xdut inp inn outp outn vcm ibias ck1 ck1b ck2 ck2b vdd 0 hpf1_ota

* ---------------------------------------------------------------- supplies
vdd    vdd   0  dc {vdd}
vref   vsup  0  dc {vdd}
ibias  vsup  ibias  dc {iref_ua*1u}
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
cip    inp   acp   1
vacp   acp   0     dc 0 ac 0.5
cin    inn   acn   1
vacn   acn   0     dc 0 ac 0.5 180
clp    outp  0     {cload}
cln    outn  0     {cload}

.control
set num_threads = 1

* CMFB start from the bias reference
op
let start = v(ibias)
alter vhc dc = start

* CMFB settling
let tstep = tper / 200
let tstop = cycles * tper
tran $&tstep $&tstop 0 $&tstep
let tsettled = tstop - tper
let tsample = tstop - thalf - tgap - 2 * tedge
meas tran supply_avg avg i(vdd) from=$&tsettled to=$&tstop
meas tran outp_end find v(outp) at=$&tsample
meas tran outn_end find v(outn) at=$&tsample
meas tran cmc_end  find v(cmc)  at=$&tsample
let tprevious = tsample - tper
meas tran cmc_prev find v(cmc)  at=$&tprevious
let supply_ma = -supply_avg * 1e3
let outcm_v   = (outp_end + outn_end) / 2
let cmc_v     = cmc_end
let cmc_drift_mv = (cmc_end - cmc_prev) * 1e3

* held operating point at the end of phase 1
alter vhc dc = cmc_end
op
compose held values $&(abs(v(outp) - outp_end)) $&(abs(v(outn) - outn_end))
let hold_error_mv = 1e3 * vecmax(held)
let gm_pair_ms = @m.xdut.xminp.msky130_fd_pr__pfet_01v8[gm] * 1e3
let tail_ma    = -@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[id] * 1e3

* saturation margin of the core, |vds| - |vdsat|
let m_tail = abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let m_inp  = abs(@m.xdut.xminp.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xdut.xminp.msky130_fd_pr__pfet_01v8[vdsat])
let m_psrc = abs(@m.xdut.xmpsp.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xdut.xmpsp.msky130_fd_pr__pfet_01v8[vdsat])
let m_pcas = abs(@m.xdut.xmpcp.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xdut.xmpcp.msky130_fd_pr__pfet_01v8[vdsat])
let m_ncas = abs(@m.xdut.xmncp.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xmncp.msky130_fd_pr__nfet_01v8[vdsat])
let m_sink = abs(@m.xdut.xmskp.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xmskp.msky130_fd_pr__nfet_01v8[vdsat])
compose margins values $&m_tail $&m_inp $&m_psrc $&m_pcas $&m_ncas $&m_sink
let sat_margin_mv = 1e3 * vecmin(margins)

* open-loop gain in the held phase
ac dec 40 1 10g
let gain = v(outp) - v(outn)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac dc_gain_db find gain_db at=10
meas ac gbw_hz when gain_db=0 fall=1
meas ac phase_gbw find phase_deg when gain_db=0 fall=1
let gbw_mhz = gbw_hz / 1e6
let phase_margin_deg = 180 + phase_gbw

echo "supply_ma = $&supply_ma"
echo "tail_ma = $&tail_ma"
echo "outcm_v = $&outcm_v"
echo "cmc_v = $&cmc_v"
echo "cmc_drift_mv = $&cmc_drift_mv"
echo "hold_error_mv = $&hold_error_mv"
echo "gm_pair_ms = $&gm_pair_ms"
echo "sat_margin_mv = $&sat_margin_mv"
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
