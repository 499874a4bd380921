"""capstrobe multiplying DLL: model, measurements and bench support."""
