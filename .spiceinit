* read the kit in the HSPICE compatibility mode, as the sign-off runs do
set ngbehavior=hsa
