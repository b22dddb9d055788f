signoff run signoff/cxdac.toml in .ci/run on a clean clone of commit 38dad18

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest ratio of adjacent extracted bit weights (r_min) | at least 1.834008 | 1.8409 |  | ss | 1.8409 | 1.8609 | met |
| largest ratio of adjacent extracted bit weights (r_max) | at most 1.909091 | 1.892 |  | ff | 1.8698 | 1.892 | met |
| smallest link ratio over mismatch samples | at least 1.834008 | 1.8479 |  | tt sample 13 | 1.8479 | 1.8517 | met |
| largest link ratio over mismatch samples | at most 1.909091 | 1.8829 |  | tt sample 24 | 1.8799 | 1.8829 | met |
| largest INL after calibration, best-fit line | at most 1 | 0.86912 | LSB | ss | 0.72377 | 0.86912 | met |
| smallest INL after calibration, best-fit line | at least -1 | -0.91543 | LSB | ss | -0.91543 | -0.7202 | met |
| largest INL after calibration over mismatch samples | at most 1 | 0.86765 | LSB | tt sample 16 | 0.74055 | 0.86765 | met |
| smallest INL after calibration over mismatch samples | at least -1 | -0.87318 | LSB | tt sample 27 | -0.87318 | -0.75459 | met |
| output codes never produced by the full-scale ramp after calibration | at most 0 | 0 |  | tt | 0 | 0 | met |
| missing codes after calibration over mismatch samples | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met |
| coherent FFT of the behavioural loop with extracted weights and sampled kT/C noise | at least 7.3 | 7.7474 | bit | ss | 7.7474 | 7.829 | met |
| ENOB over mismatch samples | at least 7.3 | 7.7427 | bit | tt sample 5 | 7.7427 | 7.8379 | met |
| MSB transition to within 0.25 LSB of its final value, from the control edge | at most 5 | 3.4689 | ns | ss | 1.8174 | 3.4689 | met |
| MSB settling over mismatch samples at the slow corner | at most 5 | 3.5384 | ns | ss sample 27 | 3.3865 | 3.5384 | met |
| bounding box of the DAC with its switches, drivers, dummies and guard rings | at most 20000 | 19801 | um2 | the bounding box of cxdac | 19801 | 19801 | met |
| w0 + w1 + w2 + w3 - w4 in the bench's own w0, the range of the measurement of b4 by b0 to b3 in calibration, with the comparator on top and rep | at least 0.7 | 0.7485 | w0 | ff | 0.7485 | 0.97552 | met |
| the b4 range over mismatch samples | at least 0.7 | 0.86521 | w0 | tt sample 11 | 0.86521 | 0.88722 | met |
| b4 range of the run's analog weights less the trim residue, the differential reset residue at release and the combined three-sigma noise input of a K-strobe majority with the frozen reset noise, all in the run's w0 | at least 0.05 | -1.044 | w0 | tt | -1.044 | -0.27203 | missed |
| the b4 headroom over mismatch samples | at least 0.05 | -1.0972 | w0 | tt sample 26 | -1.0972 | -0.09184 | missed |
| r of the engine against the mean of the run's analog ratios w1/w0 to w4/w3 | at least -0.5, at most 0.5 | 2.3982 | % | ss | -0.25772 | 2.3982 | missed |
| the ratio cross-check over mismatch samples | at least -0.5, at most 0.5 | -2.3842 | % | tt sample 16 | -2.3842 | 1.8717 | missed |
| largest difference between a digital weight of the engine and the analog weight of the same run, both scaled by equation 5.29 | at most 0.2 | 0.34989 | LSB | ss | 0.090894 | 0.34989 | missed |
| the weight cross-check over mismatch samples | at most 0.2 | 0.25819 | LSB | tt sample 5 | 0.11152 | 0.25819 | missed |
| slowest edge of any bit, b0 to b10 rising or falling, from the driver input to within 0.25 LSB of the value at top 50 ns later; the limit is stated at ss | at most 5 | 3.4689 | ns | ss | 1.8174 | 3.4689 | met |
| largest step of rep between adjacent trim codes around mid-code, after a fresh reset with the code held | at most 0.25 | 0.24462 | w0 | ff | 0.22178 | 0.24462 | met |
| shift of rep from mid-code to code 63 | at least 8 | 13.088 | w0 | ss | 13.088 | 14.06 | met |
| shift of rep from mid-code to code 0, as a positive number | at least 8 | 13.312 | w0 | ss | 13.312 | 14.305 | met |
| largest distance of a floating node, top, rep or the trim node from vcm at the end of a 400 ns reset window, from the rails and after full-scale plate transitions | at most 0.1 | 0.00017962 | LSB | ss | 0 | 0.00017962 | met |
| change of top over one conversion (55 ns) in the lowest-node calibration state | at most 0.1 | 0.046431 | LSB | ff temp=125 | 0.013731 | 0.046431 | met |
| largest change of top over one calibration conversion at K = 9 (nine times the 55 ns window) in the lowest-node calibration states: b10 up with b9 to b7 low and b6 on trial, and b4 up with b3 to b0 low | at most 0.1 | 0.37077 | LSB | ff temp=125 | 0.11831 | 0.37077 | missed |
| input difference at which the decision flips, by bisection at the strobes of one transient to 0.05 mV | at least -6, at most 6 | -0.019531 | mV | tt | -0.019531 | -0.019531 | met |
| standard deviation of the offset over mismatch samples, which the trim range covers at 3 sigma | at most 2 | 1.4379 | mV | tt, sigma of 30 samples | 1.4379 | 1.4379 | met |
| offset over mismatch samples | at least -6, at most 6 | 2.793 | mV | tt sample 15 | -1.7383 | 2.793 | met |
| rising clock edge to the 50 % crossing of outp at 0.25 LSB from the offset, the slower of the two directions; the limit is stated at ss, 1.62 V, the slowest corner | at most 1.5 | 1.1303 | ns | ss | 0.45688 | 1.1303 | met |
| change of top minus rep from the clock edge to 1 ns after the decision, strongarm on the dac with both nodes balanced after a reset | at most 0.25 | 0.21136 | LSB | tt | 0.055182 | 0.21136 | met |
| shift of rep from the trim code at which the strongarm on the dac flips to the nearer end of the code range, three times the 2 mV limit of offset_sigma | at least 6 | 12.65 | mV | ss | 12.65 | 16.237 | met |
| the same margin over mismatch samples; the bench prints each sample's flip code as trim_code | at least 6 | 11.522 | mV | tt sample 7 | 11.522 | 16.762 | met |
| top minus rep at which the strongarm flips when it sits on the dac, bits low, by bisection of a source in series with inp; the bound of the offset rows | at least -6, at most 6 | -1.952 | mV | ff | -1.952 | -0.6298 | met |
