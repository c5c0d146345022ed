"""Benches and measurement code of the harmonic mixer."""
