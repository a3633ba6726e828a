* ${title}
* kit ${version}
${models}
.temp ${temp}
.option ${options}
.param vdd=${vdd}
${parameters}

${netlist}

${benches}

.control
set num_threads=1
* bracket ends and thresholds of each search
${setup}

* reference run at the passing end of every bracket
tran ${tstep} ${tstop} 0 ${tmax}
${reference}

* failing end of every bracket
${to_low}
reset
tran ${tstep} ${tstop} 0 ${tmax}
${low_check}

* bisection, every search one step a run
repeat ${steps}
${to_middle}
reset
tran ${tstep} ${tstop} 0 ${tmax}
${update}
end

${report}
.endc
.end
