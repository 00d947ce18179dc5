# limits without the keeper row
kind = "cells"

[[spec]]
name = "capture_errors"
figure = "capture.errors"
max = 0
