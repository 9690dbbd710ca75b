"""bosvc: measurements and ideal transfers for the current-input LP/HP filter IP."""
