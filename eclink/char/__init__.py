# Cell characterisation
