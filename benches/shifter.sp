shifter testbench
*------------------------------------------------------------------------------
* shifter.sp  Level-shifter delay and standing current
*------------------------------------------------------------------------------

* v_MAX is run at the corner's v_B and at the 3.3 V top of its range
.param vmx={vb}

* ==============================================================================
* Supplies
* ==============================================================================
Vdd   vdd 0  {vdd}
Vmax  vms 0  {vmx}
Rmax  vms vmax 2
Cmax  vmax 0 50p

* Ammeters on the shifter under test
Vidd  vdd  vdd_ls  0
Vimx  vmax vmax_ls 0

* ==============================================================================
* Input from a kit buffer, outputs loaded by a driver each
* ==============================================================================
Vin   in 0  pwl(0 0 20n 0 20.2n {vdd} 120n {vdd} 120.2n 0)
XBin  in_buf in vdd 0  sg13g2_buf_1
XLS   in_buf out outb vdd_ls vmax_ls 0  level_shifter
XDp   out  g_p vmax 0  driver_p
XDn   outb g_n vmax 0  driver_n
Cgp   g_p 0  20p
Cgn   g_n 0  12p

.control
set num_threads=1
let worst_delay = 0
let worst_static = 0
let pass = 1
while pass le 2
  if pass = 2
    alterparam vmx = 3.3
    reset
  end
  tran 10p 220n
  let half_in = 0.5 * v(vdd)
  let half_out = 0.5 * v(vmax)
  meas tran in_rise when v(in_buf)=half_in rise=1
  meas tran in_fall when v(in_buf)=half_in fall=1
  meas tran out_rise when v(out)=half_out rise=1
  meas tran out_fall when v(out)=half_out fall=1
  meas tran outb_fall when v(outb)=half_out fall=1
  meas tran outb_rise when v(outb)=half_out rise=1
  let d1 = out_rise - in_rise
  let d2 = outb_fall - in_rise
  let d3 = out_fall - in_fall
  let d4 = outb_rise - in_fall
  let d = d1
  if d2 > d
    let d = d2
  end
  if d3 > d
    let d = d3
  end
  if d4 > d
    let d = d4
  end
  if d > worst_delay
    let worst_delay = d
  end

  * standing current with the input high, then low
  let idd = abs(i(vidd))
  let imx = abs(i(vimx))
  meas tran idd_high avg idd from=90n to=115n
  meas tran imx_high avg imx from=90n to=115n
  meas tran idd_low avg idd from=190n to=215n
  meas tran imx_low avg imx from=190n to=215n
  let s = idd_high + imx_high
  if idd_low + imx_low > s
    let s = idd_low + imx_low
  end
  if s > worst_static
    let worst_static = s
  end
  let level = v(vmax)[0]
  echo "v_MAX $&level V: delays $&d1 $&d2 $&d3 $&d4 s, standing $&s A"
  let pass = pass + 1
end

let delay_ns = worst_delay * 1e9
let static_na = worst_static * 1e9
echo "delay_ns = $&delay_ns"
echo "static_na = $&static_na"
.endc
.end
