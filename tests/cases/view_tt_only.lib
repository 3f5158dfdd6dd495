* Behavioural view parameters with a tt section only
.lib tt
.param cgm_view_id00=8.2e-05
.endl tt
