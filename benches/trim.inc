* Offset and gain trim search at 1.8 V and 27 C, then back to the corner

.control
* keep the corner
* Read the supply from its source, not from an operating point: where the first point falls
* back to a transient, a ramped supply reads its value at time 0 there.
let corner_supply = @vsup[dc]
set corner_vdd = $&corner_supply
set corner_temp = $temp

* move to the trim conditions with the gain trim at its untrimmed code 32
* The search runs a transient, so a bench whose code sources are PWL staircases holds them at 0
* around this file (benches/codes_held.inc and benches/codes_released.inc).
alter vsup dc = 1.8
option temp = 27
foreach bit 0 1 2 3 4
  alter vt$bit dc = 0
end
alter vt5 dc = 1.8

* Each reading is the end of a segment of one transient, stopped and resumed with the next
* trial, because every operating point here costs a gmin-stepped solution from the junction
* guess (1 to 4 s) while a segment costs a few tenths of a second. Readings are kept as
* vectors: a value set into a variable keeps six digits.
set intercept_target = 2.34375e-3
set trim_target = 1.1953125
let segment = 0
let segment_end = 0
save v(out)

* start at code 16
set dac_now = 16
foreach bit 0 1 2 3 5 6 7
  alter vf$bit dc = 0
end
alter vf4 dc = 1.8

* Each intercept is read at two offset codes, a pair, at codes 16 and 255. The code crosses the
* range once a pair, because a crossing costs far more simulation time than an offset step.

* read the intercepts of offset codes 0 and 31
set pair_low = 0
set pair_high = 31
foreach pass 1 2
  * cross to the other code on the second pass, where the segment lasts 2 us
  set segment_length = 1u
  if $pass = 2
    set segment_length = 2u
    if $dac_now = 16
      set dac_now = 255
    else
      set dac_now = 16
    end
    foreach bit 0 1 2 3 4 5 6 7
      let level = 1.8
      if $dac_now = 16
        if $bit = 4
          let level = 1.8
        else
          let level = 0
        end
      end
      alter vf$bit dc = $&level
    end
  end
  * the first pass takes the pair's low code first, the second its high code
  foreach slot 1 2
    if $pass = $slot
      set trial_code = $pair_low
    else
      set trial_code = $pair_high
    end
    foreach bit 0 1 2 3 4
      let level = 1.8 * (floor($trial_code / 2^$bit) - 2 * floor($trial_code / 2^($bit + 1)))
      alter vo$bit dc = $&level
    end
    let segment = segment + 1
    let segment_end = segment_end + $segment_length
    set segment_length = 1u
    stop when time = $&segment_end
    if segment = 1
      tran 100n 31u
    else
      resume
    end
    let trim_out = v(out)
    let reading = trim_out[length(trim_out) - 1]
    if $trial_code = $pair_low
      if $dac_now = 16
        let low16 = reading
      else
        let low255 = reading
      end
    else
      if $dac_now = 16
        let high16 = reading
      else
        let high255 = reading
      end
    end
  end
end
let intercept_low = (255 * low16 - 16 * low255) / 239
let intercept_high = (255 * high16 - 16 * high255) / 239
if intercept_high <= intercept_low
  echo "error: offset codes 0 and 31 read intercepts that do not rise with the code"
  quit 1
end

* interpolate between the ends, then read that code and the next one up, which must bracket the target
* Where the pair does not bracket, it moves one code and is read again, twice at most.
let guess = floor(31 * ($intercept_target - intercept_low) / (intercept_high - intercept_low))
if guess < 0
  let guess = 0
end
if guess > 30
  let guess = 30
end
set offset_code = "$&guess"
set bracketed = 0
let tries = 0
while tries < 3
  let tries = tries + 1
  set pair_low = $offset_code
  let next = $offset_code + 1
  set pair_high = "$&next"
  foreach pass 1 2
    * cross to the other code on the second pass, where the segment lasts 2 us
    set segment_length = 1u
    if $pass = 2
      set segment_length = 2u
      if $dac_now = 16
        set dac_now = 255
      else
        set dac_now = 16
      end
      foreach bit 0 1 2 3 4 5 6 7
        let level = 1.8
        if $dac_now = 16
          if $bit = 4
            let level = 1.8
          else
            let level = 0
          end
        end
        alter vf$bit dc = $&level
      end
    end
    * the first pass takes the pair's low code first, the second its high code
    foreach slot 1 2
      if $pass = $slot
        set trial_code = $pair_low
      else
        set trial_code = $pair_high
      end
      foreach bit 0 1 2 3 4
        let level = 1.8 * (floor($trial_code / 2^$bit) - 2 * floor($trial_code / 2^($bit + 1)))
        alter vo$bit dc = $&level
      end
      let segment = segment + 1
      let segment_end = segment_end + $segment_length
      set segment_length = 1u
      stop when time = $&segment_end
      resume
      let trim_out = v(out)
      let reading = trim_out[length(trim_out) - 1]
      if $trial_code = $pair_low
        if $dac_now = 16
          let low16 = reading
        else
          let low255 = reading
        end
      else
        if $dac_now = 16
          let high16 = reading
        else
          let high255 = reading
        end
      end
    end
  end
  let intercept_low = (255 * low16 - 16 * low255) / 239
  let intercept_high = (255 * high16 - 16 * high255) / 239
  if intercept_low > $intercept_target
    if $offset_code = 0
      echo "error: offset code 0 reads an intercept of $&intercept_low V, above the target $intercept_target V"
      quit 1
    end
    let lower = $offset_code - 1
    set offset_code = "$&lower"
  else
    if intercept_high < $intercept_target
      if $offset_code = 30
        echo "error: offset code 31 reads an intercept of $&intercept_high V, below the target $intercept_target V"
        quit 1
      end
      let higher = $offset_code + 1
      set offset_code = "$&higher"
    else
      set bracketed = 1
      break
    end
  end
end
if $bracketed = 0
  echo "error: no two neighbouring offset codes bracket the intercept target $intercept_target V near code $offset_code"
  quit 1
end

* apply the nearer offset code, the lower on a tie, and hold code 255 for the gain
if intercept_high - $intercept_target < $intercept_target - intercept_low
  let higher = $offset_code + 1
  set offset_code = "$&higher"
end
foreach bit 0 1 2 3 4
  let level = 1.8 * (floor($offset_code / 2^$bit) - 2 * floor($offset_code / 2^($bit + 1)))
  alter vo$bit dc = $&level
end
foreach bit 0 1 2 3 4 5 6 7
  alter vf$bit dc = 1.8
end

* read code 255 at gain codes 0 and 63, the first 2 us after any crossing from code 16
* The tap ratio falls evenly with the gain code, so the reciprocal of the output is close to a
* line in the code and the interpolation lands within a code of the target.
set segment_length = 2u
foreach trial_code 0 63
  foreach bit 0 1 2 3 4 5
    let level = 1.8 * (floor($trial_code / 2^$bit) - 2 * floor($trial_code / 2^($bit + 1)))
    alter vt$bit dc = $&level
  end
  let segment = segment + 1
  let segment_end = segment_end + $segment_length
  set segment_length = 1u
  stop when time = $&segment_end
  resume
  let trim_out = v(out)
  if $trial_code = 0
    let gain_first = trim_out[length(trim_out) - 1]
  else
    let gain_last = trim_out[length(trim_out) - 1]
  end
end
if gain_last <= gain_first
  echo "error: gain codes 0 and 63 read outputs that do not rise with the code"
  quit 1
end

* interpolate, then read that code and the next one up, which must bracket the target
* A reading that ends a segment is still up to about 25 uV from its settled value at ss_cold and
* depends on the code before it, so where the pair disagrees by that much the pair moves one
* code and is read again, twice at most, and the part fails if none brackets.
let guess = floor(63 * (1 / $trim_target - 1 / gain_first) / (1 / gain_last - 1 / gain_first))
if guess < 0
  let guess = 0
end
if guess > 62
  let guess = 62
end
set trim_code = "$&guess"
set bracketed = 0
let tries = 0
while tries < 3
  let tries = tries + 1
  foreach step 0 1
    let trial = $trim_code + $step
    set trial_code = "$&trial"
    foreach bit 0 1 2 3 4 5
      let level = 1.8 * (floor($trial_code / 2^$bit) - 2 * floor($trial_code / 2^($bit + 1)))
      alter vt$bit dc = $&level
    end
    let segment = segment + 1
    let segment_end = segment_end + 1u
    stop when time = $&segment_end
    resume
    let trim_out = v(out)
    if $step = 0
      let trim_out_low = trim_out[length(trim_out) - 1]
    else
      let trim_out_high = trim_out[length(trim_out) - 1]
    end
  end
  if trim_out_low >= $trim_target
    if $trim_code = 0
      echo "error: gain code 0 reads $&trim_out_low V, not below the target $trim_target V"
      quit 1
    end
    let lower = $trim_code - 1
    set trim_code = "$&lower"
  else
    if trim_out_high < $trim_target
      if $trim_code = 62
        echo "error: gain code 63 reads $&trim_out_high V, below the target $trim_target V"
        quit 1
      end
      let higher = $trim_code + 1
      set trim_code = "$&higher"
    else
      set bracketed = 1
      break
    end
  end
end
if $bracketed = 0
  echo "error: no two neighbouring gain codes bracket the target $trim_target V near code $trim_code"
  quit 1
end

* set both codes, the nearer gain code and the lower on a tie, at the corner's logic level
if trim_out_high - $trim_target < $trim_target - trim_out_low
  let higher = $trim_code + 1
  set trim_code = "$&higher"
end
foreach bit 0 1 2 3 4 5
  let level = $corner_vdd * (floor($trim_code / 2^$bit) - 2 * floor($trim_code / 2^($bit + 1)))
  alter vt$bit dc = $&level
end
foreach bit 0 1 2 3 4
  let level = $corner_vdd * (floor($offset_code / 2^$bit) - 2 * floor($offset_code / 2^($bit + 1)))
  alter vo$bit dc = $&level
end
echo "offset_code = $offset_code"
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
