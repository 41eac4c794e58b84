* iq bench, quiescent current of the IP
* ----------------------------------------------------------------------------
* iq.sp   settled supply current in both ranges, two load levels
* ----------------------------------------------------------------------------

.include fixture.inc

.control
set num_threads=1

* Operating point as a power-up of 15 us. Each run settles the IP for 30 us
* before the current is read (design note on the CI time).
optran 0 0 0 100n 15u 5u

* a failed operating point would leave the loop anywhere, so settle first
foreach shift 0 -0.5
  alter vshift dc = $shift
  foreach range 0 3.3
    alter vlp dc = $range
    tran 0.1u 40u 0 0.5u
    meas tran iq_settled avg i(vip) from=30u to=40u
    let value = iq_settled * 1e6
    echo "iq_ua = $&value"
  end
end
.endc

.end
