vsense$copy in pin$copy 0
x$copy $ports $cell
cload$copy out$copy 0 1e-15
