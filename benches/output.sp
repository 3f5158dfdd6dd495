* Output compliance and noise
.include ../circuits/servo_core.sp
.include slice.sp
.include sense_copy.sp
.include lock_window.sp

Vsupply supply 0 dc {vdd} pwl(0 0 2u {vdd}) ac 1
Rsupply supply vdd 0.5
Xcore vdd 0 vbp vcasp servo_core
Xdist vdd 0 vbp vcasp out1 out2 out3 out4 out5 out6 out7 out8 distribution

* output 1 into its wire and diode through an ammeter
Vmeter out1 meter 0
XW1 meter vbias1 Rparasitic r=100
XWC1 vbias1 0 cparasitic c=0.2p
XD1 vbias1 0 local_diode
Xslice1 vbias1 rf1 drain1 0 slice
Vdrain1 drain1 0 0.6
Rrf1 rf1 0 50

* Hold output 2 at ground while the servo settles and the filters open,
* then sweep it to the supply. The sweep is slow enough that the
* displacement current stays below 0.05% of the output current.
Vhold out2 0 dc 0.6 pwl(0 0 30u 0 70u {vdd})

* outputs 3 to 8 as in the block
XW3 out3 vbias3 Rparasitic r=100
XWC3 vbias3 0 cparasitic c=0.2p
XD3 vbias3 0 local_diode
XW4 out4 vbias4 Rparasitic r=100
XWC4 vbias4 0 cparasitic c=0.2p
XD4 vbias4 0 local_diode
XW5 out5 vbias5 Rparasitic r=100
XWC5 vbias5 0 cparasitic c=0.2p
XD5 vbias5 0 local_diode
XW6 out6 vbias6 Rparasitic r=100
XWC6 vbias6 0 cparasitic c=0.2p
XD6 vbias6 0 local_diode
XW7 out7 vbias7 Rparasitic r=100
XWC7 vbias7 0 cparasitic c=0.2p
XD7 vbias7 0 local_diode
XW8 out8 vbias8 Rparasitic r=100
XWC8 vbias8 0 cparasitic c=0.2p
XD8 vbias8 0 local_diode

* output 1 current as a voltage, 1 V per A
Hsense sense 0 vmeter 1

.control
save v(vdd) v(out1) v(out2) i(vhold) i(vmeter) v(xcore.ga) v(xcore.sa) v(xcore.sb) v(copy) onoise_spectrum
tran 20n 70u 0 50n
meas tran ga_settled find v(xcore.ga) at=30u

* keep the sweep for the fit
let headroom = v(vdd) - v(out2)
let current = i(vhold)
write compliance.raw headroom current
meas tran iout_low find current when headroom=0.1 fall=1
meas tran iout_high find current when headroom=0.6 fall=1

* natural output point and its noise
op
let ga_error = v(xcore.ga) - tran1.ga_settled
let lock_error = v(xcore.sa) - v(xcore.sb)
let ib = 2e-5*v(xcore.sb)/v(copy)
let natural = v(vdd) - v(out1)
let delivered = i(vmeter)
noise v(sense) vsupply lin 1 1meg 1meg

* report only a locked servo
if abs(op1.ga_error) < lock_ga_shift & abs(op1.lock_error - lock_offset) < lock_half_width & op1.ib > lock_ib_min & op1.ib < lock_ib_max
  let out_pa = noise1.onoise_spectrum*1e12
  let headroom_v = op1.natural
  let iout_ua = op1.delivered*1e6
  let compliance_pct = 100*(tran1.iout_low/tran1.iout_high - 1)
  print out_pa headroom_v iout_ua compliance_pct
else
  echo output: the operating point is not the locked, settled one
end
.endc
