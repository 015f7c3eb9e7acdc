* acbench constraint search {{CELL}}, {{PART}}
* {{SPICEINIT}}

.lib {{MODELS}} {{MODELS_SECTION}}
.include {{NETLIST}}
.temp {{TEMPERATURE}}

* Looser than the delay decks, because a trial is judged and not tabled.
* On one step of this search (58 trials of dfrtp_2), these settings with a
* step four times the delay decks' moved no Q crossing by more than 0.12 ps
* from reltol=1e-5 chgtol=1e-18, in a quarter of the CPU time.
.option reltol=1e-4 chgtol=1e-16

* supplies
{{SUPPLIES}}

* inputs, replaced for every trial
{{INPUT_SOURCES}}

xcell {{PORTS}} {{CELL}}
cload {{OUTPUT_PIN}} 0 {{LOAD}}

.control
save {{SAVED}}

{{TRIALS}}
.endc

.end
