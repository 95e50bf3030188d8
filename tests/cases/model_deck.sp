model deck case: includes a parent, a listed cell and a cell of its own

.include ../../cells/samtern.spice
.include ../../cells/bridge.spice
.include ../../cells/opamp.spice

.control
set num_threads=1
.endc
.end
