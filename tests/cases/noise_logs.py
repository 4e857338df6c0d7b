# ngspice noise logs written for the parser's tests. Densities are output-referred, gain 100.

TWO_DEVICES = """
No. of Data Rows : 1
onoise_n.xdut.xmp1.nsg13_hv_pmos = 4.000000e-07
onoise_n.xdut.xmp1.nsg13_hv_pmos_flicker = 0.000000e+00
onoise_n.xdut.xmp1.nsg13_hv_pmos_flicker = 3.200000e-07
onoise_n.xdut.xmp1.nsg13_hv_pmos_idid = 2.400000e-07
onoise_q.xdut.xq1a.qnpn13g2 = 3.000000e-07
onoise_q.xdut.xq1a.qnpn13g2_ic = 3.000000e-07
onoise_r.xdut.xq1a.rsub = 0.000000e+00
onoise_spectrum = 5.000000e-07
inoise_spectrum = 5.000000e-09
"""

# the same, with its devices in the other order
TWO_DEVICES_SWAPPED = """
onoise_q.xdut.xq1a.qnpn13g2 = 3.000000e-07
onoise_q.xdut.xq1a.qnpn13g2_ic = 3.000000e-07
onoise_n.xdut.xmp1.nsg13_hv_pmos = 4.000000e-07
onoise_n.xdut.xmp1.nsg13_hv_pmos_idid = 2.400000e-07
onoise_n.xdut.xmp1.nsg13_hv_pmos_flicker = 3.200000e-07
onoise_n.xdut.xmp1.nsg13_hv_pmos_flicker = 0.000000e+00
inoise_spectrum = 5.000000e-09
onoise_spectrum = 5.000000e-07
"""

# an npn13G2 instance holds a transistor and a substrate resistor, whose powers add
SUBCIRCUIT = """
onoise_q.xq0.qnpn13g2 = 3.000000e-07
onoise_r.xq0.rsub = 4.000000e-07
onoise_spectrum = 5.000000e-07
inoise_spectrum = 5.000000e-09
"""

NO_TOTAL = TWO_DEVICES.replace("inoise_spectrum = 5.000000e-09\n", "")
GARBLED = TWO_DEVICES.replace("onoise_q.xdut.xq1a.qnpn13g2 = 3.000000e-07", "onoise_q.xdut.xq1a.qnpn13g2 = 3.0O0e-07")
REPEATED = TWO_DEVICES + "onoise_q.xdut.xq1a.qnpn13g2 = 3.100000e-07\n"
MISSING_DEVICE = TWO_DEVICES.replace("onoise_q.xdut.xq1a.qnpn13g2 = 3.000000e-07\n", "").replace(
    "onoise_q.xdut.xq1a.qnpn13g2_ic = 3.000000e-07\n", "")
NO_DEVICES = "onoise_spectrum = 5.000000e-07\ninoise_spectrum = 5.000000e-09\n"
