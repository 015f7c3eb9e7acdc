* acbench constraint check {{CELL}}, step {{STEP}}, {{TRIAL_COUNT}} trials
* {{SPICEINIT}}

{{HEADER}}
{{NETLISTS}}

* Looser than the delay decks, because a trial is judged and not tabled. On
* one step of the characterisation's constraint search (58 trials of
* dfrtp_2), these settings with a step four times coarser moved no Q
* crossing by more than 0.12 ps from reltol=1e-5 chgtol=1e-18 at the fine
* step, in a quarter of the time.
.option reltol=1e-4 chgtol=1e-16

* supplies
{{SUPPLIES}}

* clock and data, replaced for every trial, and the reset where there is one
{{SOURCES}}

xcell {{PORTS}} {{CELL}}
cload {{OUTPUT_PIN}} 0 {{LOAD}}

* The trials are written out one by one rather than looped over composed
* vectors, because $& substitutes only six significant digits (0.1 ps at
* 10 ns), which is coarser than the last sweep's spacing.
.control
save {{SAVED}}
{{TRIALS}}
.endc

.end
