"""Measurement code of the krisetdac benches: INL, DNL, best fit, settling, loop gain and the figures each bench prints."""
