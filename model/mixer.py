"""Puck-Fold's model: conversion gain from the parameters of block runs at one corner.

CVG = |c1| |Gm_port(f_RF)| |Z_IF(f_IF)| A_f. Gm_port is the RF current into the pair's drains per volt of available
RF, with one switch on and its gate held by the LO driver. c1 is the pair's differential IF current per unit of the RF
current in the pair's channels with the LO running, Z_IF the load's differential transimpedance at the IF nodes and
A_f the followers' gain to the pins. For a quasi-static pair c1 is the first Fourier coefficient of the commutation
function p(t), 2/pi for a square one, which gives the specification's (2/pi) gm RL. The tail's swing at twice the LO
also puts an image current into M1 that the pair converts to the same IF, so c1 is taken from a run with an RF tone,
not from p(t) alone. A_f comes from the same run, because the followers' square law mixes the LO ripple at their
gates with the RF there into the same IF, which lowers their gain by 0.6 to 1.0% against an AC run at the four
corners (block runs on the extracted core).
"""
import math


def conversion_gain(c1, gm_port, z_if, follower_gain):
    return abs(c1) * abs(gm_port) * abs(z_if) * abs(follower_gain)


def conversion_gain_db(c1, gm_port, z_if, follower_gain):
    gain = conversion_gain(c1, gm_port, z_if, follower_gain)
    if gain <= 0:
        raise ValueError("a conversion gain of zero has no decibels")
    return 20 * math.log10(gain)


def ideal_switching_gain_db(gm_port, z_if, follower_gain):
    """The same with a square commutation, c1 = 2/pi."""
    return conversion_gain_db(2 / math.pi, gm_port, z_if, follower_gain)
