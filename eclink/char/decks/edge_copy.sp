x$copy $ports $cell
cload$copy out$copy 0 1e-15
$hold
