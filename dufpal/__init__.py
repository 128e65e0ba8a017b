"""Analog layout primitives for SKY130 and the analog core of a 10-bit SAR ADC."""
