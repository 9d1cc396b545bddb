"""Measurement code of stepload_pa: raw files, tone fits, PA figures, S-parameters."""
