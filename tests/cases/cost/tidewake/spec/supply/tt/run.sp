* tidewake supply
.end
