* encoder capture sweep

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include cells/encoder.spice

.param supply = 1.2
.param period = 5n
.param sweep_step = 20p
.csparam supply = {supply}
.temp 27

* Tighten the timestep control, because the default lets the 10 % settling
* point of the code pins move by tens of picoseconds.
.option reltol=4e-4 trtol=2

* supplies
vsupply vdd 0 {supply}
vground vss 0 0

* register clock, 80 ps edges through 100 ohm
vclock clock_source 0 pulse(0 {supply} {period/2 - 40p} 80p 80p {period/2 - 80p} {period})
rclock clock_source clk_reg 100

* lines 0 to 6 above threshold, 8 to 14 below, through 1 kohm
r_therm_00 vdd therm_00 1k
r_therm_01 vdd therm_01 1k
r_therm_02 vdd therm_02 1k
r_therm_03 vdd therm_03 1k
r_therm_04 vdd therm_04 1k
r_therm_05 vdd therm_05 1k
r_therm_06 vdd therm_06 1k
r_therm_08 therm_08 vss 1k
r_therm_09 therm_09 vss 1k
r_therm_10 therm_10 vss 1k
r_therm_11 therm_11 vss 1k
r_therm_12 therm_12 vss 1k
r_therm_13 therm_13 vss 1k
r_therm_14 therm_14 vss 1k

* Line 7 rises once every two periods, 20 ps later each time relative to
* the capture edge, and falls 1.5 ns later. The capture in between sees
* it low, so every step starts from code 7 and a code 8 moves all four pins.
* The first edge reaches the pin 300 ps before the capture at 12.5 ns, and
* the 160 ps covers the half source edge and the buffer.
vstep step_source 0 pulse(0 {supply} {2.5*period - 300p - 160p} 80p 80p 1.5n {2*period + sweep_step})
xstep therm_07 step_source vdd vss sg13g2_buf_1

* slice output wiring
c_therm_00 therm_00 vss 10f
c_therm_01 therm_01 vss 10f
c_therm_02 therm_02 vss 10f
c_therm_03 therm_03 vss 10f
c_therm_04 therm_04 vss 10f
c_therm_05 therm_05 vss 10f
c_therm_06 therm_06 vss 10f
c_therm_07 therm_07 vss 10f
c_therm_08 therm_08 vss 10f
c_therm_09 therm_09 vss 10f
c_therm_10 therm_10 vss 10f
c_therm_11 therm_11 vss 10f
c_therm_12 therm_12 vss 10f
c_therm_13 therm_13 vss 10f
c_therm_14 therm_14 vss 10f

xencoder therm_00 therm_01 therm_02 therm_03 therm_04 therm_05 therm_06 therm_07
+ therm_08 therm_09 therm_10 therm_11 therm_12 therm_13 therm_14
+ clk_reg code_0 code_1 code_2 code_3 vdd vss encoder

* one buffer input on every code pin
xload_0 load_0 code_0 vdd vss sg13g2_buf_1
xload_1 load_1 code_1 vdd vss sg13g2_buf_1
xload_2 load_2 code_2 vdd vss sg13g2_buf_1
xload_3 load_3 code_3 vdd vss sg13g2_buf_1

.control
save v(clk_reg) v(therm_07) v(code_0) v(code_1) v(code_2) v(code_3)
tran 10p 316n 0 1n

let half = supply / 2
let wrong_codes = 0
let codes_8 = 0
let code_valid_ns = 0
let code_valid_settled_ns = 0
let edge_offset_min_ps = 1
let edge_offset_max_ps = -1

* walk the captures from the second clock edge on
let capture = 2
while capture le 63
  let clock_time = 0
  meas tran clock_time when v(clk_reg)=$&half rise=$&capture
  let sample_time = clock_time + 0.5n
  let final_time = clock_time + 2.5n

  * read the code and the settling time of every pin
  let code = 0
  let final_code = 0
  let slowest_ns = 0
  let weight = 1
  foreach bit 0 1 2 3
    let level = 0
    let final = 0
    meas tran level find v(code_$bit) at=$&sample_time
    meas tran final find v(code_$bit) at=$&final_time
    if level gt half
      let code = code + weight
    end

    * look for the last band crossing only where the pin left the band
    let extreme = 0
    if final gt half
      let final_code = final_code + weight
      let target = 0.9 * supply
      meas tran extreme min v(code_$bit) from=$&clock_time to=$&final_time
      let moved = extreme lt target
    else
      let target = 0.1 * supply
      meas tran extreme max v(code_$bit) from=$&clock_time to=$&final_time
      let moved = extreme gt target
    end
    let settle_time = clock_time
    if moved
      meas tran settle_time when v(code_$bit)=$&target cross=last from=$&clock_time to=$&final_time
    end
    let valid_ns = (settle_time - clock_time) * 1e9
    if valid_ns gt slowest_ns
      let slowest_ns = valid_ns
    end
    let weight = weight * 2
  end

  * Count every capture, and keep the even ones apart as well, because line 7
  * has been low there for over 3 ns and the register decides cleanly.
  if code lt 7 or code gt 8
    let wrong_codes = wrong_codes + 1
  end
  if slowest_ns gt code_valid_ns
    let code_valid_ns = slowest_ns
  end
  if capture % 2 eq 0 and slowest_ns gt code_valid_settled_ns
    let code_valid_settled_ns = slowest_ns
  end

  * report the sweep steps, which are the odd edges
  if capture % 2 eq 1
    let step = (capture - 3) / 2
    let rise = step + 1
    let edge_time = 0
    meas tran edge_time when v(therm_07)=$&half rise=$&rise
    let offset_ps = (edge_time - clock_time) * 1e12
    if offset_ps lt edge_offset_min_ps
      let edge_offset_min_ps = offset_ps
    end
    if offset_ps gt edge_offset_max_ps
      let edge_offset_max_ps = offset_ps
    end
    if code eq 8
      let codes_8 = codes_8 + 1
    end
    echo step $&step therm_07 edge $&offset_ps ps code $&code at 0.5 ns and $&final_code at 2.5 ns valid after $&slowest_ns ns
  end
  let capture = capture + 1
end

echo edge_offset_min_ps = $&edge_offset_min_ps
echo edge_offset_max_ps = $&edge_offset_max_ps
echo codes_8 = $&codes_8
echo wrong_codes = $&wrong_codes
echo code_valid_ns = $&code_valid_ns
echo code_valid_settled_ns = $&code_valid_settled_ns
.endc

.end
