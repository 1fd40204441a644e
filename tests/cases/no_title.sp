.lib nothing here
.end
