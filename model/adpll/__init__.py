"""Phase-domain model and measurements of the fabric clock ADPLL."""
