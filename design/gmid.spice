* gm/ID tables of one device flavour over channel length
* the caller sets the corner, .temp, the dut subcircuit, pol (1 nMOS, -1 pMOS), lengths l1..l7 and the output name

.param wch=5 vds=0.5 idiode=1u

* swept devices, drain at |VDS| = 0.5 V, source and bulk at ground
vd drain 0 {pol*vds}
vsweep sweep 0 0
egate gate 0 sweep 0 {pol}
x1 drain gate 0 0 dut l={l1}
x2 drain gate 0 0 dut l={l2}
x3 drain gate 0 0 dut l={l3}
x4 drain gate 0 0 dut l={l4}
x5 drain gate 0 0 dut l={l5}
x6 drain gate 0 0 dut l={l6}
x7 drain gate 0 0 dut l={l7}

* diode-connected copies at 0.2 uA/um for the noise density
i1 0 diode1 dc {pol*idiode} ac 1
i2 0 diode2 dc {pol*idiode} ac 1
i3 0 diode3 dc {pol*idiode} ac 1
i4 0 diode4 dc {pol*idiode} ac 1
i5 0 diode5 dc {pol*idiode} ac 1
i6 0 diode6 dc {pol*idiode} ac 1
i7 0 diode7 dc {pol*idiode} ac 1
xd1 diode1 diode1 0 0 dut l={l1}
xd2 diode2 diode2 0 0 dut l={l2}
xd3 diode3 diode3 0 0 dut l={l3}
xd4 diode4 diode4 0 0 dut l={l4}
xd5 diode5 diode5 0 0 dut l={l5}
xd6 diode6 diode6 0 0 dut l={l6}
xd7 diode7 diode7 0 0 dut l={l7}

.control
save v(sweep)
foreach k 1 2 3 4 5 6 7
  save @m.x{$k}.xm.m{$dev}[id] @m.x{$k}.xm.m{$dev}[gm] @m.x{$k}.xm.m{$dev}[gds] @m.x{$k}.xm.m{$dev}[vdsat] @m.x{$k}.xm.m{$dev}[vth] @m.x{$k}.xm.m{$dev}[cgg]
end
dc vsweep 0 1.8 0.005
foreach k 1 2 3 4 5 6 7
  wrdata {$out}_dc{$k}.txt @m.x{$k}.xm.m{$dev}[id] @m.x{$k}.xm.m{$dev}[gm] @m.x{$k}.xm.m{$dev}[gds] @m.x{$k}.xm.m{$dev}[vdsat] @m.x{$k}.xm.m{$dev}[vth] @m.x{$k}.xm.m{$dev}[cgg]
end

* a diode's output noise is its gate-referred noise
delete all
foreach k 1 2 3 4 5 6 7
  noise v(diode{$k}) i{$k} dec 10 1 100k
  let spectrum = 2 * $k - 1
  setplot noise{$&spectrum}
  wrdata {$out}_noise{$k}.txt onoise_spectrum
  setplot dc1
end
.endc
