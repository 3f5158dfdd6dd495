* Replica cell alone, open-loop sweep of ga

Vdd vdd 0 dc {vdd}
Vga ga 0 dc 0
Xreplica vdd 0 ga gb vc da vbp vcasp db sa sb replica

* Sweep ga from ground to the supply in 4 mV steps
.dc Vga 0 {vdd} 4m

* Allow more Newton iterations for the first operating point
* At ss, -40 C and ga = 0 every device runs below 1 nA, and the default limit
* sends ngspice to its transient fallback.
.options itl1=5000

.control
set num_threads=1

* Run the sweep, keeping only the gate and the two sense nodes
echo "replica_cell: sweeping ga"
save v(ga) v(sa) v(sb)
run
let difference = v(sa) - v(sb)
let gate = v(ga)

* Count the sign changes of sa - sb and interpolate ga at the last one
* Differences under 1 mV are skipped. Near ga = 0 both strings carry no
* current, and sa - sb is solver residue of under 1 uV that flips sign at random.
let band = 1e-3
let points = length(difference)
let crossings = 0
let ga_cross = 0
let last = -1
let index = 0
while index < points
  if abs(difference[index]) > band
    if last >= 0
      if difference[index]*difference[last] < 0
        let crossings = crossings + 1
        let ga_cross = gate[last] + (gate[index] - gate[last])*difference[last]/(difference[last] - difference[index])
      end
    end
    let last = index
  end
  let index = index + 1
end
echo "replica_cell: $&crossings sign change(s) of sa - sb"
print crossings ga_cross
.endc

.end
