loopgain: small-signal loop gain and tank parallel resistance at the tuning extremes, both modes

.param vt=0.15 code=0 rng=1 en0=1 ten=5n irefv=50u
.include harness.inc

* 1 A into tankp and out of tankn; the admittance is its inverse of the differential voltage
iprobe xvco.tankn xvco.tankp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
foreach mode 1 0
  foreach band 0 7
    foreach tune 0.15 1.05
      foreach enable 1 0
        alterparam rng = $mode
        alterparam code = $band
        alterparam vt = $tune
        alterparam en0 = $enable
        reset
        save v(xvco.tankp) v(xvco.tankn)
        ac lin 401 1.6g 3.6g
        let y = 1 / (v(xvco.tankp) - v(xvco.tankn))
        let conductance = real(y)
        let susceptance = imag(y)
        wrdata loopgain_{$mode}_{$band}_{$tune}_{$enable}.txt conductance susceptance
        destroy all
      end
    end
  end
end
.endc
