* calibration path of the enable benches, en tied to vddl

* reference and the soft-start input
vrefs vrefs 0 0.9
rref vrefs vref 1k
vps inps 0 0.9
rps inps inp 1k
rns inns inn 1k

* clock from the logic supply
vclk clks 0 pulse(0 {vddl} 20n 0.3n 0.3n 62.2n 125n)
rclk clks clka 50
xclk clk clka vddl 0 sg13g2_buf_1

xbias vin 0 vddl ib1 ib2 ib3 bias_ok bias
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=2u
xcmp vin 0 vddl inp inn vref ib1 cal t4 t3 t2 t1 t0 out hyst_comp
xcal vddl 0 clk vddl bias_ok out 0 cal t4 t3 t2 t1 t0 u4 u3 u2 u1 u0 run ready cal_logic
cout out 0 10f
