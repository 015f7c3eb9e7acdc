* acbench delay arc {{CELL}} {{RELATED_PIN}} to {{OUTPUT_PIN}}, {{SIDE_STATE}}
* {{SPICEINIT}}

{{HEADER}}

* The default chgtol (1e-14 C) is above the charge on the smallest loads, so
* the step control is tightened. Table points then agree to 0.5%, or 0.2 ps
* near a zero delay, with runs at reltol=1e-4, the default chgtol and 1/20
* of the step.
.option reltol=1e-5 chgtol=1e-18

* supplies and side inputs
{{SUPPLIES}}

* input ramp, replaced for every point
vin {{RELATED_PIN}} 0 pwl(0 0 1n 0)

xcell {{PORTS}} {{CELL}}
cload {{OUTPUT_PIN}} 0 1f

.control
save v({{RELATED_PIN}}) v({{OUTPUT_PIN}})

let t_start = {{START}}
compose ramp_up values {{RISE_RAMPS}}
compose ramp_down values {{FALL_RAMPS}}
compose load_cap values {{LOADS}}
compose settle_time values {{SETTLES}}
compose max_step values {{STEPS}}

let i = 0
while i < {{SLEW_COUNT}}
  let j = 0
  while j < {{LOAD_COUNT}}
    let t_rise = t_start + ramp_up[i]
    let t_hold = t_rise + settle_time[j]
    let t_fall = t_hold + ramp_down[i]
    let t_end = t_fall + settle_time[j]
    let h = max_step[i * {{LOAD_COUNT}} + j]
    let t_stop = t_end + h
    let c_load = load_cap[j]
    alter @vin[pwl] = [ 0 0 $&t_start 0 $&t_rise {{VDD}} $&t_hold {{VDD}} $&t_fall 0 ]
    alter cload = $&c_load
    tran $&h $&t_stop

    meas tran cell_rise_{$&i}_{$&j} trig v({{RELATED_PIN}}) {{CELL_RISE_TRIGGER}} targ v({{OUTPUT_PIN}}) val={{OUTPUT_RISE_LEVEL}} rise=1
    meas tran cell_fall_{$&i}_{$&j} trig v({{RELATED_PIN}}) {{CELL_FALL_TRIGGER}} targ v({{OUTPUT_PIN}}) val={{OUTPUT_FALL_LEVEL}} fall=1
    meas tran rise_transition_{$&i}_{$&j} trig v({{OUTPUT_PIN}}) val={{SLEW_LOWER_RISE}} rise=1 targ v({{OUTPUT_PIN}}) val={{SLEW_UPPER_RISE}} rise=1
    meas tran fall_transition_{$&i}_{$&j} trig v({{OUTPUT_PIN}}) val={{SLEW_UPPER_FALL}} fall=1 targ v({{OUTPUT_PIN}}) val={{SLEW_LOWER_FALL}} fall=1
    meas tran settled_first_{$&i}_{$&j} find v({{OUTPUT_PIN}}) at=$&t_hold
    meas tran settled_second_{$&i}_{$&j} find v({{OUTPUT_PIN}}) at=$&t_end
    print cell_rise_{$&i}_{$&j}
    print cell_fall_{$&i}_{$&j}
    print rise_transition_{$&i}_{$&j}
    print fall_transition_{$&i}_{$&j}
    print settled_first_{$&i}_{$&j}
    print settled_second_{$&i}_{$&j}

    destroy all
    let j = j + 1
  end
  let i = i + 1
end
.endc

.end
