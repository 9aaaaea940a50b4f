stability: Edwards-Sinsky mu of the LNA in the core with its coils, 0.1 to 10 GHz

.param iref_ptat=1
.include $ROOT/benches/core_fixture.inc

* ------------------------------------------------------------------------------
* Ports at the antenna and at d2
* ------------------------------------------------------------------------------
* port 2 through a bench DC block, so any passive load at d2 is covered
vport1  rf_in   0       dc 0  ac 1  portnum=1  z0=50
Cprf    rf_in   0       100f
vport2  out2    0       dc 0  ac 1  portnum=2  z0=50
Cblock  out2    d2      100p

.control
set num_threads=1
sp dec 100 0.1e9 10e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let hertz = real(frequency)
let mu_min = vecmin(mu)

* the sweep's ends are passive floors, so the band and the place of the least
* are printed too
let mu_band_min = 1e6
let mu_min_ghz = 0
let k = 0
while k < length(mu)
  if hertz[k] >= 1e9 and hertz[k] <= 5e9 and mu[k] < mu_band_min
    let mu_band_min = mu[k]
  end
  if mu[k] = mu_min
    let mu_min_ghz = hertz[k] / 1e9
  end
  let k = k + 1
end
echo "mu_min = $&mu_min"
echo "mu_band_min = $&mu_band_min"
echo "mu_min_ghz = $&mu_min_ghz"
.endc
.end
