* tia two-tone bench, at 3 and 5 MHz, each case at two levels 6 dB apart
.param rs = 500
.param a3 = 0.1 a5 = 0.1
.param offset_on = 0

* 3 sigma output offset, the largest of tt, ss_cold and ff_hot in tia_offset
* (30 samples), rounded up, differential
.param voff = 0.06

* two-tone source at the vcmi level, rs per side
* the source follows vcmi with no coupling capacitor, so nothing but the tia
* itself has to settle when the tones start
ecm sc 0 vcmi 0 1
vsp3 sp sp5 dc 0 ac 0.5 sin(0 {a3/2} 3meg)
vsp5 sp5 sc dc 0 sin(0 {a5/2} 5meg)
vsn3 sn sn5 dc 0 ac -0.5 sin(0 {-a3/2} 3meg)
vsn5 sn5 sc dc 0 sin(0 {-a5/2} 5meg)
rsp sp vgp {rs}
rsn sn vgn {rs}

* offset current into one virtual ground, which moves outp toward vss
ioffset 0 vgp dc {offset_on * voff / 2500}

xdut vgp vgn vgp vgn vgp vgn outp outn cm cm vocm bn bp vdd 0 tia

.option reltol=1e-5 vntol=1e-8 abstol=1e-13

* the including deck picks its cases by number, from the list below
.csparam first = {first_case}
.csparam last = {last_case}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* peak per tone at the model's optimum level at 120 ohm
let popt = 0.53

* cases: drive in ohm, peak per tone at the output in volts, offset on or off
let drive = vector(8)
let peak = vector(8)
let offset = 0 * vector(8)
let drive[0] = 500
let peak[0] = 0.25
let drive[1] = 500
let peak[1] = 0.125
let drive[2] = 120
let peak[2] = 0.25
let drive[3] = 120
let peak[3] = 0.125
let drive[4] = 120
let peak[4] = 0.3
let offset[4] = 1
let drive[5] = 120
let peak[5] = 0.15
let offset[5] = 1
let drive[6] = 120
let peak[6] = popt
let offset[6] = 1
let drive[7] = 120
let peak[7] = popt / 2
let offset[7] = 1

let k = 0
foreach record im3 im3_half im3_120 im3_120_half im3_120_300 im3_120_300_half im3_120_opt im3_120_opt_half
  if k < first or k > last
    let k = k + 1
    continue
  end
  let rval = drive[k]
  let target = peak[k]
  let on = offset[k]
  alterparam rs = $&rval
  alterparam offset_on = $&on

  * scale each tone to its peak at the output
  alterparam a3 = 0.1
  alterparam a5 = 0.1
  reset
  ac lin 3 3meg 5meg
  let h = abs(v(outp) - v(outn))
  let amp3 = target / h[0]
  let amp5 = target / h[2]
  alterparam a3 = $&amp3
  alterparam a5 = $&amp5

  * the output-stage gate network has the longest time constant (about
  * 0.4 us), so the window starts at 4 us
  reset
  tran 1n 5u 4u 1n
  let vout = v(outp) - v(outn)
  wrdata {$record}.dat vout

  * output extremes at the optimum level with the offset
  if k = 6
    let lowest = vecmin(v(outp))
    if vecmin(v(outn)) < lowest
      let lowest = vecmin(v(outn))
    end
    let highest = vecmax(v(outp))
    if vecmax(v(outn)) > highest
      let highest = vecmax(v(outn))
    end
    echo "out_min_120_opt_v = $&lowest"
    echo "out_max_120_opt_v = $&highest"
  end
  let k = k + 1
end

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
