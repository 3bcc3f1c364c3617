"""Datasheet plot parsing."""

import pytest

import datasheet_plots


def test_offset_of_a_sample():
    log = "offset: conversion 2 reads 1\noffset_uv = -646.5\ntimepoints = 3600\n"
    assert datasheet_plots.offset_of_sample(log) == pytest.approx(-646.5)


def test_sample_without_a_value():
    log = "offset: the linear pair gives a gain of 40.6 V/V, outside 100 to 400\ntimepoints = 3600\n"
    assert datasheet_plots.offset_of_sample(log) is None


def test_unfinished_sample_fails():
    with pytest.raises(datasheet_plots.RunError):
        datasheet_plots.offset_of_sample("offset_uv = 12.0\n")


def test_garbled_number_fails():
    with pytest.raises(datasheet_plots.RunError):
        datasheet_plots.read_figures("offset_uv = 1.2.3\ntimepoints = 10\n")


def test_noise_terms_in_order():
    names = [name for name, _ in datasheet_plots.NOISE_TERMS]
    log = "".join(f"{name} = {index + 1}.5\n" for index, name in enumerate(reversed(names)))
    terms = datasheet_plots.noise_terms(log)
    assert terms[0] == pytest.approx(len(names) + 0.5)
    assert terms[-1] == pytest.approx(1.5)


def test_missing_noise_term_fails():
    log = "noise_uv = 280\nnoise_transfer1_uv = 255\n"
    with pytest.raises(datasheet_plots.RunError, match="lacks"):
        datasheet_plots.noise_terms(log)
