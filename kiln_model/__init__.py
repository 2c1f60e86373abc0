"""Behavioural model of the kiln-gate column: gate delay, storage, dead time, dark counts and the photon rate."""
