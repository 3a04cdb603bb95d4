| Small driver and input for the converter's tests: 50 ohm pull-up and pull-down, linear
| switching between 0.2 and 0.4 ns, 1 kohm clamps on the input.
[IBIS Ver]      5.0
[File Name]     ibis_small.ibs
[File Rev]      1.0

[Component]     small
[Manufacturer]  Dobbit
[Package]
| variable      typ       min       max
R_pkg           0.0       NA        NA
L_pkg           0.0nH     NA        NA
C_pkg           0.0pF     NA        NA

[Pin]  signal_name  model_name
1      OUT          small_drv
2      IN           small_in

[Model] small_drv
Model_type 3-state
| variable      typ       min       max
C_comp          1.0fF     1.0fF     1.0fF
[Voltage Range] 1.8V      1.7V      1.9V

[Pulldown]
| voltage   I(typ)     I(min)     I(max)
 -1.80     -36.000mA   -18.000mA   -72.000mA
  0.00       0.000mA     0.000mA     0.000mA
  1.80      36.000mA    18.000mA    72.000mA
  3.60      72.000mA    36.000mA   144.000mA

[Pullup]
| voltage   I(typ)     I(min)     I(max)
 -1.80      36.000mA    18.000mA    72.000mA
  0.00      -0.000mA    -0.000mA    -0.000mA
  1.80     -36.000mA   -18.000mA   -72.000mA
  3.60     -72.000mA   -36.000mA  -144.000mA

[Ramp]
| variable  typ          min          max
dV/dt_r    0.540/0.12n  0.510/0.12n  0.570/0.12n
dV/dt_f    0.540/0.12n  0.510/0.12n  0.570/0.12n
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time      V(typ)     V(min)     V(max)
0.0ns     0.0000V    NA         NA
0.1ns     0.0000V    NA         NA
0.2ns     0.0000V    NA         NA
0.3ns     0.4500V    NA         NA
0.4ns     0.9000V    NA         NA
0.5ns     0.9000V    NA         NA
0.6ns     0.9000V    NA         NA

[Rising Waveform]
R_fixture = 50
V_fixture = 1.8
| time      V(typ)     V(min)     V(max)
0.0ns     0.9000V    NA         NA
0.1ns     0.9000V    NA         NA
0.2ns     0.9000V    NA         NA
0.3ns     1.3500V    NA         NA
0.4ns     1.8000V    NA         NA
0.5ns     1.8000V    NA         NA
0.6ns     1.8000V    NA         NA

[Falling Waveform]
R_fixture = 50
V_fixture = 0.0
| time      V(typ)     V(min)     V(max)
0.0ns     0.9000V    NA         NA
0.1ns     0.9000V    NA         NA
0.2ns     0.9000V    NA         NA
0.3ns     0.4500V    NA         NA
0.4ns     0.0000V    NA         NA
0.5ns     0.0000V    NA         NA
0.6ns     0.0000V    NA         NA

[Falling Waveform]
R_fixture = 50
V_fixture = 1.8
| time      V(typ)     V(min)     V(max)
0.0ns     1.8000V    NA         NA
0.1ns     1.8000V    NA         NA
0.2ns     1.8000V    NA         NA
0.3ns     1.3500V    NA         NA
0.4ns     0.9000V    NA         NA
0.5ns     0.9000V    NA         NA
0.6ns     0.9000V    NA         NA

[Model] small_in
Model_type Input
Vinl = 0.84
Vinh = 0.96
| variable      typ       min       max
C_comp          2.0pF     1.5pF     2.5pF
[Voltage Range] 1.8V      1.7V      1.9V

[GND Clamp]
| voltage   I(typ)     I(min)     I(max)
 -1.80      -1.800mA  NA         NA
  0.00       0.000mA  NA         NA
  1.80       1.800mA  NA         NA
  3.60       3.600mA  NA         NA

[POWER Clamp]
| voltage   I(typ)     I(min)     I(max)
 -1.80       1.800mA  NA         NA
  0.00      -0.000mA  NA         NA
  1.80      -1.800mA  NA         NA
  3.60      -3.600mA  NA         NA

[End]
