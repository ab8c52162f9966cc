power: supply power converting mid-scale, then power-down current, in one transient
.include benches/converter_harness.inc
.include cells/nanoamp_core.spice
.include cells/nanoamp_analog.spice

.param iin_pin_tt=0.723 iref_pin_tt=0.600

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1.25u 5n 5n 1.245u 2.5u)
Vrst rst_n 0 pwl(0 0 5u 0 5.01u {vdd})

* active through two frames, powered down from 195 us
Vpd pd 0 pwl(0 0 195u 0 195.01u {vdd})
IIN iin 0 256n

.tran 20n 300u 0 50n
.save v(vdd) i(Vdd) v(iin) v(iref) v(sample_a) v(iin_return)

.control
run
let vsupply = v(vdd)[length(v(vdd))-1]

* second frame active
let vh = vsupply/2
meas tran tfirst when v(sample_a)=$&vh rise=1
let frame_start = tfirst + 90u
let frame_end = frame_start + 90u
meas tran iactive avg i(Vdd) from=$&frame_start to=$&frame_end
meas tran vin_active avg v(iin) from=$&frame_start to=$&frame_end
meas tran vref_active avg v(iref) from=$&frame_start to=$&frame_end
let active_uw = -iactive*vsupply*1e6
echo "active_uw = $&active_uw"

* power-down window, after the bias has decayed
meas tran idown avg i(Vdd) from=260u to=295u
meas tran vin_down avg v(iin) from=260u to=295u
meas tran vref_down avg v(iref) from=260u to=295u
meas tran vreturn avg v(iin_return) from=260u to=295u
let input_na = 256 + (vin_down - vreturn)*10
let supply_na = -idown*1e9
let shift_in = abs(vin_down - vin_active)
let shift_ref = abs(vref_down - vref_active)
echo "pin_shift_iin_v = $&shift_in"
echo "pin_shift_iref_v = $&shift_ref"
echo "supply_down_na = $&supply_na"
if shift_in < 0.2
  if shift_ref < 0.2
    let power_down_na = supply_na - input_na
    echo "power_down_na = $&power_down_na"
  end
end
.endc
.end
