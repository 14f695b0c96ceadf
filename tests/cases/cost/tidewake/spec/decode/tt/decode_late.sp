* tidewake decode_late
.end
