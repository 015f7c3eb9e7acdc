* acbench {{TITLE}} {{CELL}}
* {{SPICEINIT}}

{{HEADER}}

* Same step control as the combinational delay decks
.option reltol=1e-5 chgtol=1e-18

* supplies
{{SUPPLIES}}

* inputs, replaced for every point
{{SOURCES}}

xcell {{PORTS}} {{CELL}}
cload {{OUTPUT_PIN}} 0 1f

* Each point runs its own input sequence from time 0. Every measure starts
* at its edge's own start (td), so edges before it are never counted.
.control
save {{SAVED}}
{{POINTS}}
.endc

.end
