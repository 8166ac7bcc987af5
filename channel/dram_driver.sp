* =============================================================================
* dram_driver.sp               Bench DRAM output driver, 40 ohm
* =============================================================================

* src carries the VDDQ-level bit stream with its 120 ps edges. Pull-up and
* pull-down are both 40 ohm, so the driver reduces to one Thevenin resistor.

.subckt dram_driver src out vss

* driver impedance
rdrv  src  out  40

* output pin and package
cout  out  vss  200f

.ends dram_driver
