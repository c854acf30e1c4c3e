* DC loop sink current probe

* The extracted dc_loop renumbers its devices, so the sink current is read as the drop across its
* degeneration (ssrc) over this replica of it, which sees the run's corner and temperature.
* 650 uA puts the replica near the drop of a sink at 400 to 700 uA.
.param isinkreplica=650u
Xsinkreplica sinkreplica 0 0 rsil w=10u l=143u
Isinkreplica 0 sinkreplica {isinkreplica}
