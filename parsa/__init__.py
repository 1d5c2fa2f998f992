"""PARSA: 8-bit split-capacitor SAR ADC macro, its trim search and measurements."""
