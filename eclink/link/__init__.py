# Driver and link models
