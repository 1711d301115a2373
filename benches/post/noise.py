"""Equations 3 and 4 of "Low Swing Signaling Using a Dynamic Diode-Connected Driver", section 2."""


def noise_voltage(k_n, swing, independent):
    """Equation 3: V_N = K_N * V_S + V_IN."""
    return k_n * swing + independent


def independent_noise(rx_offset, rx_sensitivity, supply_noise, supply_attenuation, tx_offset):
    """V_IN = Rx_O + Rx_S + Attn_PS * PS + Tx_O (Table 1)."""
    return rx_offset + rx_sensitivity + supply_attenuation * supply_noise + tx_offset


def proportional_coefficient(crosstalk, crosstalk_attenuation, supply_coefficient):
    """K_N = Attn_C * K_C + K_PS (Table 1)."""
    return crosstalk_attenuation * crosstalk + supply_coefficient


def snr(swing, noise):
    """Equation 4: SNR = 0.5 * V_S / V_N."""
    if noise <= 0:
        raise ValueError(f"noise voltage {noise:g} V is not positive")
    return 0.5 * swing / noise
