"""Marnow measurement code, run by the benches' post scripts."""
