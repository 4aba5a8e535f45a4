* ------------------------------------------------------------------------
* ideal_filter.spice    hpf1 of ideal capacitors and switches
* ------------------------------------------------------------------------
* The ports, nets and crossing are those of the drawn filter. Each switch is
* a conductance that its clock turns on, with the resistance of its phase.
* ngspice's own switch keeps its transient state in AC, so it is not used.
* The OTA hpf1_ota comes from a fixture of its own. The input and the
* references reach the switches scaled about vcm by kx and ky.

.param fixture_cs   = 4p
.param fixture_ci   = 8p
.param fixture_cr   = 16p
.param fixture_ron1 = 0.1
.param fixture_ron2 = 0.1
.param fixture_kx   = 1
.param fixture_ky   = 1

.func closed(clock) {1/(1 + exp(-(clock - 0.9)/0.02)) + 1e-12}

.subckt hpf1 inp inn outp outn refp refn vcm vcmi ibias ck1 ck1d ck2 ck2d
+ ck1b ck1db ck2b ck2db ck2p ck2n ck2pb ck2nb vdd vss
xota  sump sumn outp outn vcm ibias ck1 ck1b ck2 ck2b vdd vss hpf1_ota

* scaled input and references
bkxp  xinp  0  v = 'v(vcm) + fixture_kx*(v(inp) - v(vcm))'
bkxn  xinn  0  v = 'v(vcm) + fixture_kx*(v(inn) - v(vcm))'
bkyp  xrefp 0  v = 'v(vcm) + fixture_ky*(v(refp) - v(vcm))'
bkyn  xrefn 0  v = 'v(vcm) + fixture_ky*(v(refn) - v(vcm))'

* p half: input inp, output outp, summing node sumn
cip   sumn  outp  {fixture_ci}
csp   topp  csp   {fixture_cs}
crp   topp  crp   {fixture_cr}
b1p   topp  vcmi  i = 'v(topp,vcmi)*closed(v(ck1))/fixture_ron1'
b2p   topp  sumn  i = 'v(topp,sumn)*closed(v(ck2))/fixture_ron2'
b3p   csp   xinp  i = 'v(csp,xinp)*closed(v(ck1d))/fixture_ron1'
b4p   csp   xrefp i = 'v(csp,xrefp)*closed(v(ck2p))/fixture_ron2'
b5p   csp   xrefn i = 'v(csp,xrefn)*closed(v(ck2n))/fixture_ron2'
b6p   crp   outn  i = 'v(crp,outn)*closed(v(ck1d))/fixture_ron1'
b7p   crp   vcm   i = 'v(crp,vcm)*closed(v(ck2d))/fixture_ron2'

* n half: input inn, output outn, summing node sump
cin   sump  outn  {fixture_ci}
csn   topn  csn   {fixture_cs}
crn   topn  crn   {fixture_cr}
b1n   topn  vcmi  i = 'v(topn,vcmi)*closed(v(ck1))/fixture_ron1'
b2n   topn  sump  i = 'v(topn,sump)*closed(v(ck2))/fixture_ron2'
b3n   csn   xinn  i = 'v(csn,xinn)*closed(v(ck1d))/fixture_ron1'
b4n   csn   xrefn i = 'v(csn,xrefn)*closed(v(ck2p))/fixture_ron2'
b5n   csn   xrefp i = 'v(csn,xrefp)*closed(v(ck2n))/fixture_ron2'
b6n   crn   outp  i = 'v(crn,outp)*closed(v(ck1d))/fixture_ron1'
b7n   crn   vcm   i = 'v(crn,vcm)*closed(v(ck2d))/fixture_ron2'
.ends
