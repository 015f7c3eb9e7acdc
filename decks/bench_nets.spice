* acbench bench nets {{DRIVER}} on {{LAYER}}, {{SET}} points
* {{SPICEINIT}}

{{HEADER}}
{{NETLISTS}}

* Same step control as the characterisation decks, so that a table point and
* a bench net of the same load agree to the characterisation's own accuracy.
.option reltol=1e-5 chgtol=1e-18

* supplies
{{SUPPLIES}}

* driver inputs of each net, set for every case
{{SOURCES}}

* nets, written from the same description as the SPEF
{{SUBCIRCUITS}}

* drivers, nets and receivers
{{INSTANCES}}

.control
save {{SAVED}}
{{CASES}}
.endc

.end
