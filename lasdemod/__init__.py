"""lasdemod: ASK demodulator support code (measurements, model, trim procedure)."""
