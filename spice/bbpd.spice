* bbpd: bang-bang phase detector, early = 1 when fb rose before ref_m

.subckt bbpd vdd vss ref_m fb early

* matched input buffers, one unit inverter load on each input
xclk1 vdd vss ref_m clkb pd_inv
xclk2 vdd vss clkb clk pd_inv m=4
xdat1 vdd vss fb datb1 pd_inv
xdat2 vdd vss datb1 dat pd_inv
xdat3 vdd vss dat datb pd_inv m=2

* datb lags dat by one inverter, which moves the decision late. One dummy inverter on datb1 delays
* the data pair by as much and puts the threshold at zero skew (about 16 ps for each unit of load).
xdatload vdd vss datb1 datb1_load pd_inv

xflop vdd vss clk dat datb early pd_saff

* wire load, estimate
cclk clk vss 3f
cdat dat vss 2f
cdatb datb vss 2f
cearly early vss 5f
.ends
