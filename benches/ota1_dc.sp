ota1_dc: ota1 alone, differential DC gain with the next stage's resistive load
* The OTA as drawn (signoff/ota1.toml simulates the extracted netlist), inputs at VCM, the SC CMFB
* switches held static (PHI1 on: Cs across VCM - NBIAS, PHI2 off). With the switches static the
* CMFB control node ctl has no DC path, so a servo holds it through 1 GOhm at the level that puts
* the output CM at VCM (ctl = NBIAS + 20 (Vout,cm - VCM), negative feedback through the sinks);
* it is open for the differential signal, which does not move ctl.
* Load per side: int2's input resistor R2 = 162.3 kOhm and the summer's Rs1 = 1.186 MOhm to VCM, as
* in benches/ota1_loop.sp; no feedback network, so this is the open-loop gain (ota1_loop gives
* the gain inside the integrator).
* Figure: gain_db, differential gain (OUTP - OUTN)/(INP - INN) at 10 Hz.

VDD vdd 0 dc {vdd}
VCM vcm 0 dc {vcm}
* NBIAS: 5 uA into a replica of the bias cell's NB1 diode (nfet W=4 L=2), as the OTA expects
IB vdd nb dc 5u
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VP1 phi1 0 dc {vdd}
VP1B phi1b 0 dc 0
VP2 phi2 0 dc 0
VP2B phi2b 0 dc {vdd}
VIP inp vcm dc 0 ac 0.5
VIN inn vcm dc 0 ac 0.5 180
XDUT vdd 0 inp inn outp outn vcm nb phi1 phi1b phi2 phi2b ota1
XR2P outp vcm 0 sky130_fd_pr__res_high_po W=1 L=498.56
XR2N outn vcm 0 sky130_fd_pr__res_high_po W=1 L=498.56
XRs1P outp vcm 0 sky130_fd_pr__res_high_po W=0.35 L=1191.09
XRs1N outn vcm 0 sky130_fd_pr__res_high_po W=0.35 L=1191.09
BSV ctlsv 0 v = v(nb) + 20*((v(outp)+v(outn))/2 - v(vcm))
RSV ctlsv xdut.ctl 1e9

.control
set num_threads=1
op
let ocm = (v(outp)+v(outn))/2
let odm = v(outp)-v(outn)
echo "operating point: output CM $&ocm V, differential $&odm V, ctl $&v(xdut.ctl) V, x1 $&v(xdut.x1) V"
ac dec 10 10 100meg
let ad = (v(outp)-v(outn))/(v(inp)-v(inn))
let gdb = db(ad)
let g0 = gdb[0]
echo "gain_db = $&g0"
.endc
.end
