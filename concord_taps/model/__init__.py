"""Hand models of the interpolator"""
