"""Measurements run as the benches' post scripts: arrays in, figures out."""
