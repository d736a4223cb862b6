* kelrail gain select: gate on-resistance and divider total
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gain_select.spice

.param vdd=1.8 level=0.9 select=0
.csparam supply={vdd}

* supply and select
vdd vdd 0 {vdd}
vgain2 gain2 0 {select}

* SENSE and REF together at AC, INN held at AC ground, so each gate carries the
* whole AC current between its far side and INN
vsense sense 0 dc {level} ac 1
vref ref 0 dc {level} ac 1
vinn inn 0 {level}
xsel sense ref gain2 inn vdd 0 gain_select

.control
set num_threads=1
set broken = 0

* the block alone takes no time, so every 25 mV from VSS to VDD
let count = floor(supply/0.025+0.5)+1
set count = $&count
let worst = 0
let worstlevel = 0
set worstgate = none

* GAIN2 low (unity-gain gate from SENSE), then high (gain-of-two gate from MID)
foreach gate unity gain
  strcmp other "$gate" "unity"
  if $other eq 0
    alterparam select = 0
  else
    alterparam select = $&supply
  end
  set index = 0
  repeat $count
    let now = 0.025*$index
    if now gt supply
      let now = supply
    end
    alterparam level = $&now
    reset
    ac lin 1 1k 1k
    if $other eq 0
      let across = v(sense)-v(inn)
    else
      let across = v(xsel.mid)-v(inn)
    end
    let ron = real(across/i(vinn))/1e3
    if ron le 0
      echo "g2_parts: the $gate gate carries no current at $&now V"
      set broken = 1
    end
    if ron gt worst
      let worst = ron
      let worstlevel = now
      set worstgate = $gate
    end
    let index = $index+1
    set index = $&index
    destroy all
  end
end
echo "g2_parts: worst gate is the $worstgate gate at $&worstlevel V"

* divider across half the supply, SENSE at 3/4 and REF at 1/4 of VDD with INN on SENSE,
* so every off gate is well past cut-off and its leakage adds nothing to the REF current
alterparam select = 0
reset
let top = 0.75*supply
let bottom = 0.25*supply
alter vsense dc = $&top
alter vinn dc = $&top
alter vref dc = $&bottom
op
let current = i(vref)
if current le 0
  echo "g2_parts: no current through the divider"
  set broken = 1
end
let total = (v(sense)-v(ref))/current/1e3
let upper = (v(sense)-v(xsel.mid))/current/1e3
let lower = (v(xsel.mid)-v(ref))/current/1e3
let taperror = (upper/lower-1)*50
echo "g2_parts: upper $&upper kOhm, lower $&lower kOhm"

if $broken eq 0
  echo "ron_max_kohm = $&worst"
  echo "divider_kohm = $&total"
  echo "tap_err_pct = $&taperror"
end
.endc
.end
