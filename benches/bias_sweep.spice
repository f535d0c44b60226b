* The DAC's scale at one corner: bias and DAC alone (benches/dac_sweep_fixture.spice), vring held
* near each band's operating point, at the plain cell alone (band 0, fine code 0), band 15 at
* mid-scale and full scale (band 31, fine code 1023), at each trim code of the bias. The script
* includes this after the fixture and its guesses; the results go to bias_sweep.meas.

.control
echo -n > bias_sweep.meas
foreach trim 0 1 2 3 4 5 6 7

  * plain cell
  alterparam pvt = $trim
  alterparam band = 0
  alterparam vring = 1.16
  reset
  alter vcode dc = 0
  op
  let current = i(vhold) * 1e6
  echo "plain_ua_trim$trim = $&current" >> bias_sweep.meas

  * band 15 at mid-scale
  alterparam band = 15
  alterparam vring = 1.262
  reset
  alter vcode dc = 512
  op
  let current = i(vhold) * 1e6
  echo "band15_mid_ua_trim$trim = $&current" >> bias_sweep.meas

  * full scale
  alterparam band = 31
  alterparam vring = 1.371
  reset
  alter vcode dc = 1023
  op
  let current = i(vhold) * 1e6
  echo "full_ua_trim$trim = $&current" >> bias_sweep.meas
end
.endc
.end
