* Error amplifier open loop

* Supply ramped from zero for the start-up run
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vin inp 0 dc 0.2 ac 1
Xamp vdd 0 inp inn out error_amp

* Output held near 0.6 V by a follower loop shifted by 0.4 V
* Chold is raised to 1 kF before the AC run, so the loop is open above a few nHz.
Efollow follow 0 out 0 1
Vshift follow shifted dc 0.4
Rhold shifted inn 1k
Chold inn 0 1p

* Load, a resistor string into a current sink
Rload out sink 17k
Iload sink 0 dc 15u
Cload out 0 0.3p

.options method=gear reltol=1e-4

.control
set num_threads=1

* Start from zero supply
* The step is capped at 2 ns so that a ringing bias or output stage shows up in out_pp_mv.
echo "amp_open: start-up transient"
tran 2n 40u 0 2n
meas tran vout_tran find v(out) at=40u
meas tran ivdd_tran find i(vdd) at=40u
meas tran out_pp pp v(out) from=35u to=40u

* Check that the operating point is the state the transient settled in
echo "amp_open: operating point"
op
let vout_dc = v(out)
let iq_ua = -i(vdd)*1e6
let tran_op_mv = abs(vout_dc - tran1.vout_tran)*1000
let tran_op_ua = abs(iq_ua + tran1.ivdd_tran*1e6)
let out_pp_mv = tran1.out_pp*1000
print vout_dc iq_ua tran_op_mv tran_op_ua out_pp_mv

* Open-loop response at that operating point
echo "amp_open: open-loop AC"
alter chold = 1e3
ac dec 50 1 1e9
let phase = 180/pi*cph(v(out))
meas ac gain_low find vdb(out) at=1
meas ac unity_hz when vdb(out)=0
meas ac phase_unity find phase at=unity_hz
meas ac cross_hz when phase=-180
meas ac gain_cross find vdb(out) at=cross_hz
let gain_db = gain_low
let ugf_mhz = unity_hz/1e6
let pm_deg = 180 + phase_unity
let gm_db = -gain_cross
print gain_db ugf_mhz pm_deg gm_db
.endc

.end
