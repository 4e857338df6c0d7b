"""Design relations of the lead paper and the second reference, in SI units.

The lead paper is "A 5-nV/sqrt(Hz) Chopper Negative-R Stabilization Preamplifier for Audio Applications",
the second reference "Study of Fully Differential Low-Noise Amplifier".
"""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def kelvin(celsius):
    return celsius + ZERO_CELSIUS


def thermal_voltage(celsius):
    return BOLTZMANN * kelvin(celsius) / CHARGE


def _positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise ValueError(f"{name} must be positive, not {value}")


# Two-stage amplifier current, lead paper section 4

def eq10_current(gbw, vov, cs, cl):
    """Lead paper Eq. 10: total current of the paper's two-stage OTA, every device at one overdrive."""
    _positive(gbw=gbw, vov=vov, cs=cs, cl=cl)
    return 2 * math.pi * gbw * vov * (4 * cs + 3 * cl)


def eq16_current(gbw, vov, lambda_n, lambda_p, cl):
    """Lead paper Eq. 16: total current of the uncompensated alternative, compensated by the load."""
    _positive(gbw=gbw, vov=vov, lambda_n=lambda_n, lambda_p=lambda_p, cl=cl)
    return gbw * math.pi * vov ** 2 * (lambda_n + lambda_p) * 2 * cl


def output_stage_current(gbw, vov, cl, ratio):
    """Current of one single-ended output stage whose pole gm/CL sits at ratio times GBW.

    This is the CL term of Eq. 10 read with gm = 2 I / Vov (Eq. 13). Eq. 10 charges 6 pi GBW Vov CL
    to the output, which with Eq. 13 puts the pole of one branch at 3 GBW only if the current
    feeds two output branches, so we read it as two branches and keep one: pi ratio GBW Vov CL.
    """
    _positive(gbw=gbw, vov=vov, cl=cl, ratio=ratio)
    return math.pi * ratio * gbw * vov * cl


# Miller compensation

def unity_gain_frequency(gm1, cs):
    _positive(gm1=gm1, cs=cs)
    return gm1 / (2 * math.pi * cs)


def compensation_capacitor(gm1, gbw):
    _positive(gm1=gm1, gbw=gbw)
    return gm1 / (2 * math.pi * gbw)


def nulling_resistor(gm2, cs, cl):
    """Series resistor whose left-half-plane zero 1/(CS (RZ - 1/gm2)) lands on the output pole gm2/CL."""
    _positive(gm2=gm2, cs=cs, cl=cl)
    return (1 + cl / cs) / gm2


def gbw_for_droop(frequency, noise_gain, droop_db):
    """Unity-gain frequency at which a one-pole closed loop loses droop_db at frequency."""
    _positive(frequency=frequency, noise_gain=noise_gain, droop_db=droop_db)
    return frequency * noise_gain / math.sqrt(10 ** (droop_db / 10) - 1)


# Noise

def eq2_thermal(gm1, gm3, gm7, celsius, gamma=2 / 3):
    """Second reference Eq. 2: input-referred thermal noise (V^2/Hz) of the current-mirror OTA.

    16kT/3 is two input devices at 4kT gamma with the long-channel gamma = 2/3; gamma is left open so
    that the kit's own value can be used.
    """
    _positive(gm1=gm1, gm3=gm3, gm7=gm7, gamma=gamma)
    return 8 * BOLTZMANN * kelvin(celsius) * gamma / gm1 * (1 + 2 * gm3 / gm1 + gm7 / gm1)


def load_thermal(gm_load, gm_input, celsius, gamma=2 / 3):
    """One load device's share of Eq. 2, referred to the input: 4kT gamma gm_load / gm_input^2."""
    _positive(gm_load=gm_load, gm_input=gm_input, gamma=gamma)
    return 4 * BOLTZMANN * kelvin(celsius) * gamma * gm_load / gm_input ** 2


def flicker_referred(coefficient, gm, w, l, frequency, gm_input):
    """A MOS device's flicker noise referred to the input: K gm^2 / (W L f gm_input^2) (lead paper Eq. 17).

    coefficient is K = KF/Cox in V^2 m^2, which the kit makes a function of the overdrive.
    """
    _positive(coefficient=coefficient, gm=gm, w=w, l=l, frequency=frequency, gm_input=gm_input)
    return coefficient * gm ** 2 / (w * l * frequency * gm_input ** 2)


def eq22_flicker(kf1, kf3, mobility_n, mobility_p, cox, w1, l1, l3, frequency):
    """Lead paper Eq. 22: input-referred flicker noise of a PMOS pair (M1) with an NMOS load (M3).

    The converted text prints the ratio as (K_F3 mu_n / K_F1 mu_p); the derivation from Eqs. 19 to 21
    gives (K_F3 mu_n) / (K_F1 mu_p), which is what is coded.
    """
    _positive(kf1=kf1, kf3=kf3, mobility_n=mobility_n, mobility_p=mobility_p, cox=cox, w1=w1, l1=l1, l3=l3,
              frequency=frequency)
    ratio = kf3 * mobility_n / (kf1 * mobility_p)
    return 2 * kf1 / (cox * w1 * frequency) * (1 / l1 + ratio * l1 / l3 ** 2)


def eq22_optimum_l1(kf1, kf3, mobility_n, mobility_p, l3):
    """The L1 that minimises Eq. 22: 1/L1 + c L1/L3^2 is least at L1 = L3 / sqrt(c)."""
    _positive(kf1=kf1, kf3=kf3, mobility_n=mobility_n, mobility_p=mobility_p, l3=l3)
    return l3 / math.sqrt(kf3 * mobility_n / (kf1 * mobility_p))


def pair_device_noise(collector_current, devices_per_side, base_resistance, celsius):
    """One npn of a differential pair, referred to the input (V^2/Hz).

    Each side has devices_per_side equal devices in parallel. A device adds its collector shot noise
    2qIc and its base resistance 4kT rb, which drives only its own gm, and both are referred through the
    gm of the whole side. base_resistance is the kit device's noise resistance at 1 kHz, which also
    holds its emitter resistance and flicker noise.
    """
    _positive(collector_current=collector_current, devices_per_side=devices_per_side)
    if base_resistance < 0:
        raise ValueError(f"base_resistance must not be negative, not {base_resistance}")
    gm = collector_current / thermal_voltage(celsius)
    side = devices_per_side * gm
    return (2 * CHARGE * collector_current + 4 * BOLTZMANN * kelvin(celsius) * base_resistance * gm ** 2) / side ** 2


def pair_offset_sigma(instances, celsius, area_mismatch):
    """Sigma of an npn pair's Vbe difference (V) with instances a side, each with its own area mismatch.

    The kit gives every instance the same relative area sigma whatever its size, so a side of n averages it
    to area_mismatch / sqrt(n), and the two sides together to VT area_mismatch sqrt(2 / n).
    """
    _positive(instances=instances, area_mismatch=area_mismatch)
    return thermal_voltage(celsius) * area_mismatch * math.sqrt(2 / instances)


def steered_fraction(differential, vov):
    """Share of a square-law pair's tail that a differential gate voltage steers, (I1 - I2) / I.

    vov is each device's overdrive at balance; the tail is fully steered at sqrt(2) vov.
    """
    _positive(vov=vov)
    x = abs(differential) / vov
    if x >= math.sqrt(2):
        return 1.0
    return x * math.sqrt(1 - x * x / 4)


def pair_instances(null_range, celsius, area_mismatch, sigmas=3.0, most=16):
    """The fewest instances a side, even for an ABBA row, whose offset at sigmas stays within null_range (V)."""
    _positive(null_range=null_range)
    for instances in range(2, most + 1, 2):
        if sigmas * pair_offset_sigma(instances, celsius, area_mismatch) <= null_range:
            return instances
    raise ValueError(f"no pair of up to {most} instances a side keeps {sigmas:g} sigma within "
                     f"{null_range * 1e3:.2f} mV")


def noise_resistance(input_noise, collector_current, celsius):
    """The base_resistance of pair_device_noise that a lone device's input noise (V^2/Hz) implies."""
    _positive(input_noise=input_noise, collector_current=collector_current)
    shot = 2 * CHARGE * collector_current / (collector_current / thermal_voltage(celsius)) ** 2
    return (input_noise - shot) / (4 * BOLTZMANN * kelvin(celsius))


def nef(vrms, total_current, bandwidth, celsius):
    """Lead paper Eq. 23: noise efficiency factor."""
    _positive(vrms=vrms, total_current=total_current, bandwidth=bandwidth)
    kt4 = 4 * BOLTZMANN * kelvin(celsius)
    return vrms * math.sqrt(2 * total_current / (math.pi * thermal_voltage(celsius) * kt4 * bandwidth))


# Negative-R cell, lead paper section 3

def parallel(first, second):
    _positive(first=first, second=second)
    return first * second / (first + second)


def negative_resistance(rs, gm):
    """abs(RN) of a cross-coupled pair with RS between its emitters: RS + 2/gm."""
    _positive(gm=gm)
    if rs < 0:
        raise ValueError(f"rs must not be negative, not {rs}")
    return rs + 2 / gm


def matching(rn, ron, r, rsrc, rf):
    """alpha: the cell's abs(RN), less the two closed switches of its chopper, over 2 ((R + rsrc) || RF)."""
    _positive(rn=rn, r=r, rf=rf)
    if ron < 0 or rsrc < 0:
        raise ValueError(f"ron and rsrc must not be negative, not {ron} and {rsrc}")
    return (rn - 2 * ron) / (2 * parallel(r + rsrc, rf))


def attenuation(alpha):
    """The factor ((alpha - 1)/alpha)^2 on the amplifiers' noise power (lead paper Eq. 8)."""
    if not alpha > 1:
        raise ValueError(f"alpha must exceed 1, not {alpha}; below it the loop latches")
    return ((alpha - 1) / alpha) ** 2


def eq8_transfer(r, rf, alpha, frequency=0.0, cf=0.0):
    """Lead paper Eq. 8: amplifier noise to the input, (1 + R/RF)^2 |1 + s (R || RF) CF|^2 ((alpha - 1)/alpha)^2."""
    _positive(r=r, rf=rf)
    pole = 2 * math.pi * frequency * parallel(r, rf) * cf
    return (1 + r / rf) ** 2 * (1 + pole ** 2) * attenuation(alpha)


def cell_noise(r, rf, rs, pair_noise, ron, alpha, celsius):
    """The cell's own noise referred to the input (V^2/Hz).

    A differential noise current i between XP and XN reaches the input as 2 R i. The cell's short-circuit
    current is its loop noise voltage over abs(RN) - 2 Ron, and that loop holds RS, both switches and the
    pair. pair_noise is the pair's share as a noise resistance: its two collector shot noises (4kT/gm in
    all, half of 2/gm) and its base and emitter resistances, which add to the noise in full but to abs(RN)
    only through beta.
    """
    _positive(r=r, rf=rf, pair_noise=pair_noise, alpha=alpha)
    if rs < 0 or ron < 0:
        raise ValueError(f"rs and ron must not be negative, not {rs} and {ron}")
    loop = 4 * BOLTZMANN * kelvin(celsius) * (rs + pair_noise + 2 * ron)
    return loop * (1 + r / rf) ** 2 / alpha ** 2


def eq9_input_noise(r, rf, celsius, amplifier, alpha, cell):
    """Lead paper Eq. 9 with the cell's own term: 2 [4kTR + 4kT RF (R/RF)^2] + |H|^2 v_amp^2 + v_cell^2.

    amplifier is the raw main path already referred to the input, which holds (1 + R/RF)^2, so |H|^2
    contributes only ((alpha - 1)/alpha)^2.
    """
    _positive(r=r, rf=rf)
    resistors = 2 * (4 * BOLTZMANN * kelvin(celsius) * r + 4 * BOLTZMANN * kelvin(celsius) * rf * (r / rf) ** 2)
    return resistors + attenuation(alpha) * amplifier + cell


def collector_noise(r, current_noise):
    """Both collector sources referred to the input (V^2/Hz): each node's current reaches it as R i.

    current_noise is one source's noise current density squared (A^2/Hz).
    """
    _positive(r=r)
    if current_noise < 0:
        raise ValueError(f"current_noise must not be negative, not {current_noise}")
    return 2 * r ** 2 * current_noise


# Delay-time chopping, lead paper section 2

def filter_time_constant(corner_frequency):
    """tau_c of a first-order filter with its -3 dB point at corner_frequency."""
    _positive(corner_frequency=corner_frequency)
    return 1 / (2 * math.pi * corner_frequency)


def eq6_optimum_delay(tau):
    """Lead paper Eq. 6: the delay between m1 and m2 that cancels a spike of time constant tau."""
    _positive(tau=tau)
    return math.log(2) * tau


def delay_target(tau_c, ratio=0.8):
    """The delay the lead paper chooses, dt = ratio tau_c, with ratio 0.8 for the worst-case source."""
    _positive(tau_c=tau_c, ratio=ratio)
    return ratio * tau_c


def rc_delay(r, c, threshold):
    """Time for an RC node charged from 0 towards the supply to cross threshold (a fraction of the supply)."""
    _positive(r=r, c=c)
    if not 0 < threshold < 1:
        raise ValueError(f"threshold is a fraction of the supply between 0 and 1, not {threshold}")
    return r * c * math.log(1 / (1 - threshold))


def eq5_residual(resistance, charge_mismatch, chopping_frequency):
    """Lead paper Eq. 5, 2 R (dC1 - dC2) Vclk f_CH, with the clock-coupled charge mismatch dC Vclk per edge (C)."""
    _positive(resistance=resistance, chopping_frequency=chopping_frequency)
    return 2 * resistance * charge_mismatch * chopping_frequency


def delayed_residual(dt, tau_c, tau=0.0):
    """The share of the Eq. 5 residual left when m2 lags m1 by dt behind the spike filter.

    A spike of time constant tau shaped by the filter's tau_c is demodulated with one sign up to dt and
    the other after it, so the share is 1 - 2 x (the part of its area after dt). It is -1 without delay
    and crosses zero at Eq. 6's ln(2) tau_c when tau is much smaller than tau_c.
    """
    _positive(dt=dt, tau_c=tau_c)
    if not 0 <= tau < tau_c:
        raise ValueError(f"tau must lie from 0 to below tau_c, not {tau}")
    spike = tau * math.exp(-dt / tau) if tau else 0.0
    after = (tau_c * math.exp(-dt / tau_c) - spike) / (tau_c - tau)
    return 1 - 2 * after


def delay_band(share, residual, widest=(0.6, 1.0)):
    """The dt/tau_c on either side of ln 2 that keeps abs(delayed_residual) * residual within share.

    residual is the undelayed Eq. 5 figure (V), share what the offset budget leaves it (V). The band is
    never wider than widest.
    """
    _positive(share=share, residual=residual)
    low, high = widest
    if not 0 < low < math.log(2) < high:
        raise ValueError(f"the widest band {widest} must hold ln 2")
    if residual * abs(delayed_residual(low, 1.0)) <= share and residual * abs(delayed_residual(high, 1.0)) <= share:
        return low, high

    def edge(inside, outside):
        for _ in range(60):
            middle = (inside + outside) / 2
            if residual * abs(delayed_residual(middle, 1.0)) <= share:
                inside = middle
            else:
                outside = middle
        return inside

    bottom = low if residual * abs(delayed_residual(low, 1.0)) <= share else edge(math.log(2), low)
    top = high if residual * abs(delayed_residual(high, 1.0)) <= share else edge(math.log(2), high)
    return bottom, top


def demodulation_gain(dt, period):
    """Gain of a square-wave demodulator that lags the modulator by dt: 1 - 4 dt / T."""
    _positive(dt=dt, period=period)
    if not dt < period / 4:
        raise ValueError(f"dt = {dt} s leaves no gain in a period of {period} s")
    return 1 - 4 * dt / period


def duty_residual(duty_error, aux_offset, dt, period):
    """Input offset that a duty error of m2 leaves: 2 epsilon Vos_aux / (1 - 4 dt/T)."""
    if aux_offset < 0:
        raise ValueError(f"aux_offset must not be negative, not {aux_offset}")
    return 2 * abs(duty_error) * aux_offset / demodulation_gain(dt, period)


def duty_bound(share, aux_offset, dt, period):
    """The largest duty error (a fraction) whose duty_residual stays within share."""
    _positive(share=share, aux_offset=aux_offset)
    return share * demodulation_gain(dt, period) / (2 * aux_offset)


# Offset loop

def loop_crossover(stage_gain, demodulation, integrator_unity, null_gain):
    """Crossover of the offset loop: the stage, the demodulator, the integrator and the nulling input in series."""
    _positive(stage_gain=stage_gain, demodulation=demodulation, integrator_unity=integrator_unity,
              null_gain=null_gain)
    return stage_gain * demodulation * integrator_unity * null_gain


def recovery_tau(limit, start, tolerance, return_time):
    """The longest loop time constant that brings an error from start to tolerance within limit (finding N5)."""
    _positive(limit=limit, start=start, tolerance=tolerance)
    if not start > tolerance:
        raise ValueError(f"start {start} must exceed tolerance {tolerance}")
    if not 0 <= return_time < limit:
        raise ValueError(f"return_time {return_time} leaves no time within {limit}")
    return (limit - return_time) / math.log(start / tolerance)
