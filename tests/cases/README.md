# Test cases

These inputs are written by the project for its own tests. They use the ngspice wrdata layout, in which every vector has its own time column.

| File | Contents | Expected result |
|---|---|---|
| clock.wrdata | Vectors clk and clk_n over 12.5 ns in 10 ps steps. clk is a 400 MHz, 1.8 V clock with 50 ps linear edges, 40% duty and its first rising mid-level crossing at 0.2 ns. clk_n is its complement. | Duty of 40% on clk and 60% on clk_n at 0.9 V |
| clock_truncated.wrdata | The first 400 rows of clock.wrdata followed by row 401 cut inside its third number, as an interrupted write would leave it | Reading it must raise an error |

If you regenerate clock.wrdata, keep the edges linear and the crossings on sample points, because the tests compare the interpolated times to within 0.1 fs.
