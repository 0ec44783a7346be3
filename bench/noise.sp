lectern_bandgap noise: output noise density at 1 kHz
* ----------------------------------------------------------------------------
* noise.sp  output noise density at 1 kHz, code 8
* ----------------------------------------------------------------------------

.include circuit/lectern_bandgap.spice
.include bench/fixture.spice

Vsup  sup  0    {vdd} ac 1
Rsup  sup  vdd  1

.include bench/op_search.spice

.control

if vref_op > 1.1 & vref_op < 1.3
  * One point at 1 kHz with its device summary. The default sparse solver
  * is kept, because KLU breaks the noise analysis.
  * The spectrum is read from the plot the analysis leaves current. Its
  * number depends on how many operating points the search took.
  noise v(vref) vsup lin 1 1k 1k 1
  print all > noise_1k.txt
  let vref_noise_nv = onoise_spectrum*1e9
  echo "vref_noise_nv = $&vref_noise_nv"
else
  echo "error: vref is $&vref_op V, not near 1.2 V; no figure is taken"
end
.endc
.end
