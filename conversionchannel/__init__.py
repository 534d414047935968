"""Measurement, sizing and bench support for the conversionchannel column ADC."""
