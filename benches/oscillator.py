"""The oscillator with its buffer and bias, as the loop benches instantiate it."""

# Prescaler input, measured on the prescaler bench at 2.86 GHz
PRESCALER_LOAD = "76f"


def oscillator(enable="vdd"):
    """Bias, VCO, coil and buffer, with the blocks left out as their loads."""
    return f"""xbias {enable} ivco ibuf icml icp iota vvar vdd 0 bias
xvco vctrl vvar band3 band2 band1 band0 tank_p tank_n ivco vdd 0 vco
xcoil tank_p tank_n vdd coil
xvcobuf tank_p tank_n ibuf pre_p pre_n lo_p lo_n vdd 0 vcobuf
ricml icml vdd 10k
ricp icp vdd 20k
riota iota vdd 50k
cpre_p pre_p 0 {PRESCALER_LOAD}
cpre_n pre_n 0 {PRESCALER_LOAD}
clo_p lo_p 0 50f
clo_n lo_n 0 50f
* wire loads of the top level
cwtank_p tank_p 0 10f
cwtank_n tank_n 0 10f
cwpre_p pre_p 0 15f
cwpre_n pre_n 0 15f
cwvctrl vctrl 0 20f"""
