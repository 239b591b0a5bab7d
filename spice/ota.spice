.subckt ota INP INN FFP FFN OUTP OUTN CMO CMI VOCM BIASN BIASP VDD VSS

* bias diodes
xbn BIASN BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 20 uA reference, wide for a low vdsat in the cmfb tail
xbp BIASP BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA reference

* first stage
* the pair's well is tied to vdd, so that body effect lifts the tail and leaves vds for the degenerated loads at ff_hot
xm1t tail1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=420 l=1 nf=42 ad=121.8 as=121.8 pd=864.36 ps=864.36  $ x105 of biasp, 2.1 mA for the pair's noise
xm1p o1p INP tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=896 l=0.5 nf=64 ad=259.84 as=259.84 pd=1829.12 ps=1829.12  $ gm and flicker area, l 0.5 for the pair's own gain
xm1n o1n INN tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=896 l=0.5 nf=64 ad=259.84 as=259.84 pd=1829.12 ps=1829.12
xm1lp o1p cm1 s1p VSS sky130_fd_pr__nfet_01v8_lvt w=250 l=0.5 nf=32 ad=72.5 as=72.5 pd=518.56 ps=518.56  $ diode for cm only, lvt and narrow for the first-stage pole
xm1ln o1n cm1 s1n VSS sky130_fd_pr__nfet_01v8_lvt w=250 l=0.5 nf=32 ad=72.5 as=72.5 pd=518.56 ps=518.56
xrdp s1p VSS VSS sky130_fd_pr__res_high_po w=15 l=4.6  $ about 125 Ohm, load gm down by 2.7 for noise, low for the cm gain at the tail pole
xrdn s1n VSS VSS sky130_fd_pr__res_high_po w=15 l=4.6
xr1p o1p cm1 VSS sky130_fd_pr__res_high_po_0p35 l=44  $ cm sense, high against dm gain
xr1n o1n cm1 VSS sky130_fd_pr__res_high_po_0p35 l=44
* lag network, so that the pair's gain above the band falls back to what the gff crossover needs
xrxp o1p xa VSS sky130_fd_pr__res_high_po_0p35 l=0.6  $ 1.56 kOhm, mostly heads
xrxn o1n xb VSS sky130_fd_pr__res_high_po_0p35 l=0.6
xcx xa xb sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF, zero near 10 MHz

* second stage, a degenerated mirror of the first-stage loads
xm2p o2p o1p s2p VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 nf=8 ad=14.5 as=14.5 pd=104.64 ps=104.64  $ about 1/6 of the first-stage current
xm2n o2n o1n s2n VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 nf=8 ad=14.5 as=14.5 pd=104.64 ps=104.64
xr2dp s2p VSS VSS sky130_fd_pr__res_high_po w=3 l=6.2  $ about 810 Ohm, sets the mirror ratio with the load degeneration
xr2dn s2n VSS VSS sky130_fd_pr__res_high_po w=3 l=6.2
xm2lp o2p cm2 VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=8 ad=17.4 as=17.4 pd=125.2 ps=125.2  $ diode for cm only
xm2ln o2n cm2 VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=8 ad=17.4 as=17.4 pd=125.2 ps=125.2
xr2p o2p cm2 VSS sky130_fd_pr__res_high_po_0p35 l=44  $ cm sense
xr2n o2n cm2 VSS sky130_fd_pr__res_high_po_0p35 l=44
xc2p o2p VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=33  $ second-stage pole
xc2n o2n VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* class-ab output, nmos gates from cmfb with the signal ac-coupled
xm3pp OUTP o2p VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=0.35 nf=45 ad=104.4 as=104.4 pd=746.1 ps=746.1  $ x6 of the second-stage load
xm3pn OUTN o2n VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=0.35 nf=45 ad=104.4 as=104.4 pd=746.1 ps=746.1
xm3np OUTP g3p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=124 l=0.5 nf=16 ad=35.96 as=35.96 pd=257.28 ps=257.28  $ lvt keeps cmo inside the cmfb pair range, narrow for in-band loop gain
xm3nn OUTN g3n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=124 l=0.5 nf=16 ad=35.96 as=35.96 pd=257.28 ps=257.28
xcap g3p o2p sky130_fd_pr__cap_mim_m3_1 w=55 l=55  $ 6 pF, large against the nmos gate and its miller capacitance
xcan g3n o2n sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrbp CMI g3p VSS sky130_fd_pr__res_high_po_0p35 l=100  $ cmfb to gate, dominant cm pole, 0.6 us with the coupling capacitor
xrbn CMI g3n VSS sky130_fd_pr__res_high_po_0p35 l=100

* feed-forward transconductor into the virtual ground
xccp o1p fgp sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ input high-pass
xccn o1n fgn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* gff gates follow the lvt threshold, so the pair keeps its vds at ff_hot
xrfb VDD fref VSS sky130_fd_pr__res_high_po_0p35 l=25  $ sets the gff sources about 0.5 v below vdd
xmfb fbias fbias fref fref sky130_fd_pr__pfet_01v8_lvt w=8.3 l=0.5 ad=2.407 as=2.407 pd=17.18 ps=17.18  $ longer than the gff pair for its own vds margin at ff_hot
xmfbk fbias BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 20 uA
xrcp fgp fbias VSS sky130_fd_pr__res_high_po_0p35 l=2  $ input high-pass
xrcn fgn fbias VSS sky130_fd_pr__res_high_po_0p35 l=2
xmftp fsp BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=1 nf=11 ad=26.1 as=26.1 pd=186.38 ps=186.38  $ own tail, x22.5 of biasp
xmftn fsn BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=1 nf=11 ad=26.1 as=26.1 pd=186.38 ps=186.38
xmfp fdp fgp fsp fsp sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=16 ad=34.8 as=34.8 pd=248.7 ps=248.7  $ gff pair, moderate inversion so that gm drifts less with temperature
xmfn fdn fgn fsn fsn sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=16 ad=34.8 as=34.8 pd=248.7 ps=248.7
xcdeg fsp fsn sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ capacitive degeneration, small for the gff admittance at ss_cold
xmflp fdp cmf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=288 l=0.5 nf=36 ad=83.52 as=83.52 pd=596.88 ps=596.88  $ diode for cm only
xmfln fdn cmf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=288 l=0.5 nf=36 ad=83.52 as=83.52 pd=596.88 ps=596.88
xrfp fdp cmf VSS sky130_fd_pr__res_high_po_1p41 l=5  $ low, sets the output high-pass above the band
xrfn fdn cmf VSS sky130_fd_pr__res_high_po_1p41 l=5
* outputs crossed so that the local loop is negative for the differential mode
xcop fdn FFP sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ series output, small enough for the gff admittance
xcon fdp FFN sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* cmfb
xrsp OUTP cms VSS sky130_fd_pr__res_high_po_0p35 l=44  $ cm sense
xrsn OUTN cms VSS sky130_fd_pr__res_high_po_0p35 l=44  $ cm sense
xcsp OUTP cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ sense bypass
xcsn OUTN cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ sense bypass
xcvocm VOCM VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27  $ vocm is a 50 kohm divider, keep the pair's kick off it
* an nmos pair, since a pmos lvt pair at 0.9 V leaves its tail no room at 1.7 V, ss_cold
xmct tailc BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64  $ x5 of biasn, 100 uA
xmcs cmd cms tailc VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64  $ sense side, lvt and wide for tail room at ss_cold
xmcr cmr VOCM tailc VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64  $ reference side
xmcps cmd cmd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ lvt, keeps the pair drains above its gates at ss_cold
xmcpr cmr cmr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ equal drain on the reference side
xmcpm CMO cmd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16  $ sense current into cmo, 1:1
xmcd CMO CMO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ weak diode for gain
xmck CMO BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32  $ 45 uA, most of the branch current at balance

.ends ota
