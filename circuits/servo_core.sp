* Servo core
.subckt servo_core vdd vss vbp vcasp
Xreplica vdd vss ga gb vc da vbp vcasp db sa sb replica
Xamp vdd vss sb sa ga error_amp
Xstart vdd vss db sb startup
.ends servo_core
