rx_demux2 flip-flop setup and hold

.param shift=-150p
.param edge=40p

Vsupply vdd 0 {vdd}
Vground vss 0 0

* divider outputs, 250 MHz complementary
Vp0 p0_source vss PULSE(0 {vdd} 1n {edge} {edge} {2n-edge} 4n)
Rp0 p0_source p0 100
Vp1 p1_source vss PULSE(0 {vdd} 3n {edge} {edge} {2n-edge} 4n)
Rp1 p1_source p1 100

* comparator output, each change placed shift away from a capturing edge
Vd d_source vss PWL(0 0 {5n+shift} 0 {5n+shift+edge} {vdd} {7n+shift} {vdd} {7n+shift+edge} 0
+ {9n+shift} 0 {9n+shift+edge} {vdd} {13n+shift} {vdd} {13n+shift+edge} 0
+ {15n+shift} 0 {15n+shift+edge} {vdd})
Rd d_source d 100

* clock complements as in the slice, with the other five demuxes' switch gates and the routes
Vsupply_clock vdd_clock 0 {vdd}
Xclock p0 p1 p0b p1b vdd_clock vss rx_demux_clock
Cw3 p0 vss 22f
Cw4 p1 vss 22f
Cw5 p0b vss 22f
Cw6 p1b vss 22f

* the demux on a supply of its own, so that its energy is read alone
Vsupply_demux vdd_demux 0 {vdd}
Xdemux d p0 p0b p1 p1b q0 q1 vdd_demux vss rx_demux2

* retiming flop inputs and routes
XMload0n load0 q0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMload0p load0 q0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMload1n load1 q1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMload1p load1 q1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
Cw1 q0 vss 10f
Cw2 q1 vss 10f

.control
set num_threads=1

* captures checked 1.5 ns after the edges at 5, 7, 9, 13 and 15 ns
compose new_bits values 1 0 1 0 1

let trial = 0
let window_errors = 0
let setup_pass = -150e-12
let setup_fail = 100e-12
let hold_pass = 150e-12
let hold_fail = -100e-12

while trial lt 16
  if trial lt 2
    let shift = -150e-12 + 300e-12*trial
    let expect_new = 1 - trial
  else
    if trial lt 9
      let shift = (setup_pass + setup_fail)/2
      let expect_new = 1
    else
      let shift = (hold_pass + hold_fail)/2
      let expect_new = 0
    end
  end

  alterparam shift = $&shift
  reset
  tran 10p 17n

  let full = v(vdd)[0]
  meas tran capture1 find v(q0) at=6.5n
  meas tran capture2 find v(q1) at=8.5n
  meas tran capture3 find v(q0) at=10.5n
  meas tran capture4 find v(q0) at=14.5n
  meas tran capture5 find v(q1) at=16.5n
  let bits = new_bits*expect_new + (1 - new_bits)*(1 - expect_new)
  let wrong = (abs(capture1 - bits[0]*full) gt 0.1*full) + (abs(capture2 - bits[1]*full) gt 0.1*full)
  let wrong = wrong + (abs(capture3 - bits[2]*full) gt 0.1*full) + (abs(capture4 - bits[3]*full) gt 0.1*full)
  let wrong = wrong + (abs(capture5 - bits[4]*full) gt 0.1*full)

  if trial lt 2
    let window_errors = window_errors + wrong
  else
    if trial lt 9
      if wrong eq 0
        let setup_pass = shift
      else
        let setup_fail = shift
      end
    else
      if wrong eq 0
        let hold_pass = shift
      else
        let hold_fail = shift
      end
    end
  end
  let trial = trial + 1
end

* energy of the last trial over two periods, four captures, with a sixth of the complement cell
meas tran demux_charge integ i(vsupply_demux) from=5n to=13n
meas tran clock_charge integ i(vsupply_clock) from=5n to=13n
let energy_fj_per_capture = -1e15*(demux_charge + clock_charge/6)*full/4

let ff_setup_ps = -1e12*setup_pass
let ff_hold_ps = 1e12*hold_pass
print ff_setup_ps ff_hold_ps window_errors energy_fj_per_capture
.endc

.end
