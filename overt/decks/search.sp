* ${title}
* kit ${version}
${models}
.temp ${temp}
.option ${options}
.param vdd=${vdd}
.param ev=1n cr=10p ef=1 dt=1n dr=10p ld=0.5 dl=0 dh=0
${parameters}

${netlist}

* one cell; the clock rises through its threshold at ev and falls at ef, the data edge crosses at dt
${bench}

* stored state, set by the preparation run before the transients that use it
${initial}

.control
set num_threads=1

* searches, one a column: clock ramp, data ramp, data lead, levels, hold, reference row, offset range,
* seeded, and the searches (counted from 1) whose difference is added to the seed
${searches}

* reference clock-to-Q at each clock ramp, with the data held at the captured level
let level = ${data_captured}
let prepared = -1
${prepare}
let reference = vector(references)
let row = 0
while row < references
  let cr = reference_ramp[row]
  let ev = ${guard} + ${clock_lead} * cr
  let tstop = ev + cr + ${reference_window}
  let tmax = ${step}
  alterparam cr = $$&cr
  alterparam ev = $$&ev
  alterparam dt = $$&ev
  alterparam dl = ${data_captured}
  alterparam dh = ${data_captured}
  reset
  tran $$&tmax $$&tstop 0 $$&tmax
  meas tran start find v(${output}) at=${early}
  let final = v(${output})[length(v(${output})) - 1]
  setplot const
  let start = tran1.start
  let final = tran1.final
  if abs(start - ${stored}) gt ${tolerance} or abs(final - ${captured}) gt ${tolerance}
    echo "error: the reference run at clock ramp $$&cr did not start in its stored state or did not capture"
    quit 1
  end
  setplot tran1
  meas tran crossing when v(${output})=${threshold} cross=LAST
  setplot const
  let reference[row] = tran1.crossing - ev
  destroy all
  let shown = reference[row]
  echo "reference_$$&row = $$&shown"
  let row = row + 1
end

* each search: hunt from the previous result until the bracket holds the 10 % push-out, then close it
let previous = 0
let found = vector(searches)
let k = 0
while k < searches
  let margin = ${margin}
  let x = 0
  if seeded[k] gt 0
    let x = previous
    if above[k] gt 0
      let upper = above[k] - 1
      let lower = beside[k] - 1
      let x = x + found[upper] - found[lower]
    else

      * with no row before to follow, the result moves with the ramps, so the first step does too
      let before = k - 1
      let moved = ${ramp_share} * (abs(clock_ramp[k] - clock_ramp[before]) + abs(data_ramp[k] - data_ramp[before]))
      if moved gt margin
        let margin = moved
      end
    end
  else
    let margin = ${first_margin}
  end
  let row = reference_row[k]
  let ref = reference[row]
  if data_low[k] ne prepared
    let level = data_low[k]
${prepare}
  end
  let low = 0
  let high = 0
  let have_low = 0
  let have_high = 0
  let f_low = 0
  let f_high = 0
  let kept = 0
  let steps = 0
  let status = 0
  while status = 0

    * place the edges so that neither starts before the guard time
    let cr = clock_ramp[k]
    let dr = data_ramp[k]
    let ld = lead_share[k]
    let dl = data_low[k]
    let dh = data_high[k]
    let sense = 2 * hold[k] - 1
    let ev = ${guard} + ${clock_lead} * cr
    let lead = ${guard} - sense * x + ld * dr
    if lead gt ev
      let ev = lead
    end
    let dt = ev + sense * x
    let tstop = dt + (1 - ld) * dr
    if ev + cr gt tstop
      let tstop = ev + cr
    end
    let tstop = tstop + ${window} * ref
    let tmax = ${step}
    alterparam cr = $$&cr
    alterparam ev = $$&ev
    alterparam dt = $$&dt
    alterparam dr = $$&dr
    alterparam ld = $$&ld
    alterparam dl = $$&dl
    alterparam dh = $$&dh
    reset
    tran $$&tmax $$&tstop 0 $$&tmax
    let steps = steps + 1

    * judge the step on the last crossing of the output threshold, interpolated between time points,
    * and score it linear in the inverse of the push-out, which is near straight on the passing side
    meas tran start find v(${output}) at=${early}
    let final = v(${output})[length(v(${output})) - 1]
    setplot const
    let start = tran1.start
    let final = tran1.final
    let passed = 0
    let score = 1
    if abs(final - ${captured}) lt ${half_swing}
      setplot tran1
      meas tran crossing when v(${output})=${threshold} cross=LAST
      setplot const
      let push = (tran1.crossing - ev) / ref - 1
      if push lt ${least_push}
        let push = ${least_push}
      end
      let score = 1 - ${push_out} / push
      if abs(final - ${captured}) gt ${tolerance}
        let score = 1
      end
      if score le 0
        let passed = 1
      end
    end
    destroy all
    if abs(start - ${stored}) gt ${tolerance}
      let status = 4
    end

    * keep the new point as the passing or the failing end
    if status = 0
      if passed
        if kept = 1
          let f_low = f_low / 2
        end
        let high = x
        let f_high = score
        let have_high = 1
        let kept = 1
      else
        if kept = -1
          let f_high = f_high / 2
        end
        let low = x
        let f_low = score
        let have_low = 1
        let kept = -1
      end
    end

    * next offset: doubling hunt, then regula falsi (Illinois) or bisection
    if status = 0
      if have_low and have_high
        if high - low le ${resolution}
          let status = 1
        else
          if f_low gt ${far}
            let x = (low + high) / 2
          else
            let x = high - f_high * (high - low) / (f_high - f_low)
            if x lt low + ${nudge}
              let x = low + ${nudge}
            end
            if x gt high - ${nudge}
              let x = high - ${nudge}
            end
          end
        end
      else
        if have_high
          let x = high - margin
        else
          let x = low + margin
        end
        let margin = 2 * margin

        * stop at the edge of the offset range, and fail once the edge itself has been tried
        let edge = reach[k]
        if x lt -edge
          let x = -edge
          if high le -edge
            let status = 2
          end
        end
        if x gt edge
          let x = edge
          if low ge edge
            let status = 2
          end
        end
      end
    end
    if status = 0 and steps ge ${most_steps}
      let status = 3
    end
  end
  echo "status_$$&k = $$&status"
  echo "steps_$$&k = $$&steps"
  echo "low_$$&k = $$&low"
  echo "high_$$&k = $$&high"
  let previous = high
  let found[k] = high
  let k = k + 1
end
.endc
.end
