* ${title}
* kit ${version}
${models}
.temp ${temp}
.option ${options}
.param vdd=${vdd}

${netlist}

${benches}

.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}
${measures}
.endc
.end
