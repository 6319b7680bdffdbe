"""datring simulation and measurement helpers."""
