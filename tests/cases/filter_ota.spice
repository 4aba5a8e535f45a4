* ------------------------------------------------------------------------
* filter_ota.spice    single-pole OTA of clipped output current
* ------------------------------------------------------------------------
* Each output takes gm/2 of the differential input, limited to imax, into
* rout to vcm and cout. A transconductance gcm pulls the output common mode
* to vcm, and the CMFB node only carries a capacitor, so that it floats as
* it does in the cell.

.param fixture_gm   = 40m
.param fixture_rout = 100k
.param fixture_cout = 0.5p
.param fixture_cin  = 1p
.param fixture_imax = 1
.param fixture_gcm  = 20m

.subckt hpf1_ota inp inn outp outn vcm ibias ck1 ck1b ck2 ck2b vdd vss
bp    vss   outp  i = 'fixture_imax*tanh(fixture_gm/2*(v(inp)-v(inn))/fixture_imax)'
bn    vss   outn  i = 'fixture_imax*tanh(fixture_gm/2*(v(inn)-v(inp))/fixture_imax)'
bcp   vss   outp  i = 'fixture_gcm*(v(vcm) - (v(outp)+v(outn))/2)'
bcn   vss   outn  i = 'fixture_gcm*(v(vcm) - (v(outp)+v(outn))/2)'
rp    outp  vcm   {fixture_rout}
rn    outn  vcm   {fixture_rout}
cop   outp  vss   {fixture_cout}
con   outn  vss   {fixture_cout}
cip   inp   vss   {fixture_cin}
cin   inn   vss   {fixture_cin}
ccmc  cmc   vss   1p
rib   ibias vss   20k
.ends
