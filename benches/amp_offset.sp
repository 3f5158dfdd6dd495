* Error amplifier input offset

Vdd vdd 0 dc {vdd}
Vin inp 0 dc 0.2
Xamp vdd 0 inp inn out error_amp

* Unity-gain loop shifted by 0.4 V, so the output sits near 0.6 V
Efollow follow 0 out 0 1
Vshift follow inn dc 0.4

* Load, a resistor string into a current sink
Rload out sink 17k
Iload sink 0 dc 15u
Cload out 0 0.3p

.options method=gear reltol=1e-4

.control
set num_threads=1
echo "amp_offset: operating point"
op
let offset_mv = (v(inp) - v(inn))*1000
let vout_dc = v(out)
let iq_ua = -i(vdd)*1e6
print offset_mv vout_dc iq_ua
.endc

.end
