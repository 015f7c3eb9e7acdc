* acbench pin capacitance {{CELL}}
* {{SPICEINIT}}

{{HEADER}}
.option reltol=1e-5 chgtol=1e-18

* supplies
{{SUPPLIES}}

* one source per input, replaced for every measurement
{{INPUT_SOURCES}}

xcell {{PORTS}} {{CELL}}
{{OUTPUT_LOADS}}

* Each measurement ramps one input up and then down, with the other inputs
* held at a side state. The charge that its source delivers over an edge,
* divided by the swing, is the pin's capacitance for that edge.
.control
save {{SAVED_CURRENTS}}

let t_start = {{START}}
let t_rise = t_start + {{RISE_RAMP}}
let t_hold = t_rise + {{SETTLE}}
let t_fall = t_hold + {{FALL_RAMP}}
let t_end = t_fall + {{SETTLE}}
let t_stop = t_end + {{STEP}}

{{MEASUREMENTS}}
.endc

.end
