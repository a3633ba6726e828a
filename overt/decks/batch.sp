* ${title}
* kit ${version}
${models}
.temp ${temp}
.option ${options}
.param vdd=${vdd}
${parameters}

${netlist}

* input times are parameters, set for each run below
${benches}

.control
set num_threads=1
${runs}
.endc
.end
