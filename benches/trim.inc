* Trim search at 1.8 V and 27 C, then back to the corner

.control
* keep the corner
* Read the supply from its source, not from an operating point: where the first point falls
* back to a transient, a ramped supply reads its value at time 0 there.
let corner_supply = @vsup[dc]
set corner_vdd = $&corner_supply
set corner_temp = $temp

* move to the trim conditions with code 255
alter vsup dc = 1.8
option temp = 27
foreach bit 0 1 2 3 4 5 6 7
  alter vf$bit dc = 1.8
end

* steps 1 to 6 find the highest code whose code-255 output is below 255/256 of 1.200 V,
* steps 7 and 8 read that code and the next one up, which must bracket the target,
* and step 9 sets the nearer, the lower on a tie
set trim_target = 1.1953125
set trim_code = 0
set trim_error_low = 1
set trim_error_high = 1
foreach step 1 2 3 4 5 6 7 8 9
  let trial = $trim_code + 2^(6 - $step)
  if $step = 7
    let trial = $trim_code
  end
  if $step = 8
    let trial = min($trim_code + 1, 63)
  end
  if $step = 9
    let trial = $trim_code
    if $trim_error_high < $trim_error_low
      let trial = min($trim_code + 1, 63)
    end
  end
  set trial_code = "$&trial"
  set logic = 1.8
  if $step = 9
    set logic = $corner_vdd
  end
  foreach bit 0 1 2 3 4 5
    let level = $logic * (floor($trial_code / 2^$bit) - 2 * floor($trial_code / 2^($bit + 1)))
    alter vt$bit dc = $&level
  end
  if $step < 9
    op
    let distance = abs(v(out) - $trim_target)
    set trial_error = "$&distance"
  end
  if $step < 7
    if v(out) < $trim_target
      set trim_code = $trial_code
    end
  end
  if $step = 7
    set trim_error_low = $trial_error
    set trim_out_low = "$&v(out)"
  end
  if $step = 8
    set trim_error_high = $trial_error

    * stop the run unless codes N and N + 1 bracket the target, so a part out of range fails here
    if $trial_code = $trim_code
      echo "error: trim search ends at code $trim_code without a code above it"
      quit 1
    end
    if $trim_out_low >= $trim_target
      echo "error: trim code $trim_code reads $trim_out_low V, not below the target $trim_target V"
      quit 1
    end
    if v(out) < $trim_target
      echo "error: trim code $trial_code reads below the target $trim_target V"
      quit 1
    end
  end
  if $step = 9
    set trim_code = $trial_code
  end
end
echo "trim_code = $trim_code"

* back to the corner, code inputs released
alter vsup dc = $corner_vdd
option temp = $corner_temp
foreach bit 0 1 2 3 4 5 6 7
  alter vf$bit dc = 0
end
.endc
