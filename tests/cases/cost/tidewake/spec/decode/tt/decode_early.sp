* tidewake decode_early
.end
