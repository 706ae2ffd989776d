* amber-gate leakage states: ${cell} at ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
${options}

* one instance per state, each with its own supplies
${instances}

.control
set num_threads=1
${control}
.endc
.end
