# OpenSTA runs and the link report that reads them
