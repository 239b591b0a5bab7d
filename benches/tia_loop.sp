eritia tia loop gain by double injection at the virtual ground and the cmfb node
.include spice/tia.spice
.include benches/tia_fixture.inc
.include benches/loop_load.inc

.param rs = 500
.param vdm = 0 idm = 0 vcmg = 0 icmg = 0 vfb = 0 ifb = 0 vsig = 0

* source impedance per side, signal only for the gff admittance
vsp sp 0 dc 0 ac {vsig}
vsn sn 0 dc 0 ac {-vsig}
rsp sp sa {rs}
rsn sn sb {rs}
csp sa vgp 10n
csn sb vgn 10n

* series injection between the virtual grounds and the gates
* i(vip) is the current from the return side into the injection node, so ix = injected + i(vip)
vip vgp gp dc 0 ac {vdm + vcmg}
vin vgn gn dc 0 ac {-vdm + vcmg}
iip 0 gp dc 0 ac {idm + icmg}
iin 0 gn dc 0 ac {-idm + icmg}

* series injection between the cmfb output and the output-stage control
vic cmo cmi dc 0 ac {vfb}
iic 0 cmi dc 0 ac {ifb}

* gff outputs joined to the virtual grounds through current probes
vffp vgp ffp dc 0
vffn vgn ffn dc 0

xdut vgp vgn gp gn ffp ffn outp outn cmo cmi vocm bn bp vdd 0 tia

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sweep = ( dec 50 1k 20g )

* the open drive leaves only the 10 nF on a 1 teraohm return
let k = 0
foreach rval 500 120 1e12
  let k = k + 1
  if k = 1
    set drive = r500
  end
  if k = 2
    set drive = r120
  end
  if k = 3
    set drive = open
  end
  alterparam rs = $rval

  * differential mode, antiphase at the virtual grounds
  alterparam vdm = 1
  alterparam idm = 0
  reset
  ac $sweep
  let tv = -(v(vgp) - v(vgn)) / (v(gp) - v(gn))
  set vplot = $curplot
  alterparam vdm = 0
  alterparam idm = 1
  reset
  ac $sweep
  let iy = i(vip) - i(vin)
  let ix = 2 + iy
  let ti = -iy / ix
  let T = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  wrdata loop_{$drive}_dm.dat T
  alterparam idm = 0

  * common mode at the virtual grounds, in phase
  alterparam vcmg = 1
  reset
  ac $sweep
  let tv = -(v(vgp) + v(vgn)) / (v(gp) + v(gn))
  set vplot = $curplot
  alterparam vcmg = 0
  alterparam icmg = 1
  reset
  ac $sweep
  let iy = i(vip) + i(vin)
  let ix = 2 + iy
  let ti = -iy / ix
  let T = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  wrdata loop_{$drive}_cmvg.dat T
  alterparam icmg = 0

  * cmfb loop, from cmo to cmi
  alterparam vfb = 1
  reset
  ac $sweep
  let tv = -v(cmo) / v(cmi)
  set vplot = $curplot
  alterparam vfb = 0
  alterparam ifb = 1
  reset
  ac $sweep
  let iy = i(vic)
  let ix = 1 + iy
  let ti = -iy / ix
  let T = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  wrdata loop_{$drive}_cmfb.dat T
  alterparam ifb = 0
end

* gff admittance at the virtual ground, closed loop at 500 ohm
alterparam rs = 500
alterparam vsig = 1
reset
ac lin 1 10meg 10meg
let yff = mag((i(vffp) - i(vffn)) / (v(vgp) - v(vgn))) * 1e3
echo "gff_y10_ms = $&yff"

* cpu time for the ci record
shell cat /proc/$$/stat | tee cpu.txt
.endc
.end
