"""Visnel photodiode front end: measurement and model code."""
