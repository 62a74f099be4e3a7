* Trim search at 1.8 V and 27 C, then back to the corner

.control
* keep the corner
* Read the supply from its source, not from an operating point: where the first point falls
* back to a transient, a ramped supply reads its value at time 0 there.
let corner_supply = @vsup[dc]
set corner_vdd = $&corner_supply
set corner_temp = $temp

* move to the trim conditions with code 255
* The search runs a transient, so a bench whose code sources are PWL staircases holds them at 0
* around this file (benches/codes_held.inc and benches/codes_released.inc).
alter vsup dc = 1.8
option temp = 27
foreach bit 0 1 2 3 4 5 6 7
  alter vf$bit dc = 1.8
end

* Each reading is the end of a 1 us segment of one transient, stopped and resumed with the
* next trial code, because every operating point here costs a gmin-stepped solution from
* the junction guess (1 to 4 s) while a segment costs a few tenths of a second. Readings
* are kept as vectors: a value set into a variable keeps six digits.
set trim_target = 1.1953125
let segment = 0
save v(out)

* find the highest code whose code-255 output is below 255/256 of 1.200 V
set trim_code = 0
foreach step 1 2 3 4 5 6
  let trial = $trim_code + 2^(6 - $step)
  set trial_code = "$&trial"
  foreach bit 0 1 2 3 4 5
    let level = 1.8 * (floor($trial_code / 2^$bit) - 2 * floor($trial_code / 2^($bit + 1)))
    alter vt$bit dc = $&level
  end
  let segment = segment + 1
  let segment_end = segment * 1u
  stop when time = $&segment_end
  if segment = 1
    tran 100n 12.5u
  else
    resume
  end
  let trim_out = v(out)
  let reading = trim_out[length(trim_out) - 1]
  if reading < $trim_target
    set trim_code = $trial_code
  end
end

* read that code and the next one up, which must bracket the target
* A reading that ends a segment is still up to about 25 uV from its settled value at ss_cold and
* depends on the code before it, so where the pair disagrees with the search by that much the
* pair moves one code and is read again, twice at most, and the part fails if none brackets.
set bracketed = 0
let tries = 0
while tries < 3
  let tries = tries + 1
  foreach offset 0 1
    let trial = $trim_code + $offset
    if trial > 63
      echo "error: trim search ends at code $trim_code without a code above it"
      quit 1
    end
    set trial_code = "$&trial"
    foreach bit 0 1 2 3 4 5
      let level = 1.8 * (floor($trial_code / 2^$bit) - 2 * floor($trial_code / 2^($bit + 1)))
      alter vt$bit dc = $&level
    end
    let segment = segment + 1
    let segment_end = segment * 1u
    stop when time = $&segment_end
    resume
    let trim_out = v(out)
    if $offset = 0
      let trim_out_low = trim_out[length(trim_out) - 1]
    else
      let trim_out_high = trim_out[length(trim_out) - 1]
    end
  end
  if trim_out_low >= $trim_target
    if $trim_code = 0
      echo "error: trim code 0 reads $&trim_out_low V, not below the target $trim_target V"
      quit 1
    end
    let lower = $trim_code - 1
    set trim_code = "$&lower"
  else
    if trim_out_high < $trim_target
      let higher = $trim_code + 1
      set trim_code = "$&higher"
    else
      set bracketed = 1
      break
    end
  end
end
if $bracketed = 0
  echo "error: no two neighbouring trim codes bracket the target $trim_target V near code $trim_code"
  quit 1
end

* set the nearer, the lower on a tie, at the corner's logic level
if trim_out_high - $trim_target < $trim_target - trim_out_low
  let higher = $trim_code + 1
  set trim_code = "$&higher"
end
foreach bit 0 1 2 3 4 5
  let level = $corner_vdd * (floor($trim_code / 2^$bit) - 2 * floor($trim_code / 2^($bit + 1)))
  alter vt$bit dc = $&level
end
echo "trim_code = $trim_code"

* clear the stops and the save list and let the transient end, since a later analysis fails
* to converge after one that was left stopped
delete all
resume
alter vsup dc = $corner_vdd
option temp = $corner_temp
foreach bit 0 1 2 3 4 5 6 7
  alter vf$bit dc = 0
end
.endc
