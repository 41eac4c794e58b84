* bank ratio bench, one sink bank and its cascode bias
* ----------------------------------------------------------------------------
* bank_ratio.sp   range ratio of one sink bank, operating point
* ----------------------------------------------------------------------------

.include ../spice/sb_bank.spice
.include ../spice/sb_cascode.spice

* ----------------------------------------------------------------------------
* Rail and range pin
* ----------------------------------------------------------------------------

Vsupply  rail_source  0            {vdd}
Rsupply  rail_source  rail         1
Vlp      lp_source    0            0
Rlp      lp_source    lp           1k

* ----------------------------------------------------------------------------
* Reference and cascode legs
* ----------------------------------------------------------------------------

* Each leg is an ideal source behind 1 GOhm, about the output resistance of
* a cascoded pMOS leg of the core.
Iiref     rail  iref     10u
Riref     rail  iref     1g
Iicas     rail  icas     5u
Ricas     rail  icas     1g
Iicas_sw  rail  icas_sw  5u
Ricas_sw  rail  icas_sw  1g

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

Xcascode  rail 0 lp icas icas_sw vcn vcn_sw 0         sb_cascode
Xbank     rail 0 iref vcn vcn_sw pin0 pin1 pin2 pin3  sb_bank

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* next-stage diode-connected pMOS on the rail, as in the full-circuit benches
Vmeter0  load0  pin0  0
Vmeter1  load1  pin1  0
Vmeter2  load2  pin2  0
Vmeter3  load3  pin3  0

Xload0   load0  load0  rail  rail  sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.7u pd=40.7u
Xload1   load1  load1  rail  rail  sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.7u pd=40.7u
Xload2   load2  load2  rail  rail  sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.7u pd=40.7u
Xload3   load3  load3  rail  rail  sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.7u pd=40.7u

.control
set num_threads=1

* full rate, lp driven low
op
let full = vector(4)
foreach k 0 1 2 3
  let full[$k] = i(vmeter$k)
end
let supply = v(rail_source)

* low power, lp driven to the rail
alter vlp dc = $&supply
op
let low = vector(4)
foreach k 0 1 2 3
  let low[$k] = i(vmeter$k)
end

* A bank that does not carry about 10 uA an output at full rate gives no
* figure, so a lost operating point cannot pass as a ratio.
let full = op1.full
foreach k 0 1 2 3
  if (full[$k] < 5e-6) | (full[$k] > 15e-6)
    echo "output $k carries no full-rate current: no figures"
    quit 1
  end
end

foreach k 0 1 2 3
  let value = full[$k] * 1e6
  echo "iout_fr_ua = $&value"
  let value = low[$k] * 1e6
  echo "iout_lp_ua = $&value"
  let value = low[$k] / full[$k]
  echo "ratio = $&value"
end
.endc

.end
