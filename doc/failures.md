# Design failures

Each entry is a failure met while designing, with its cause and its fix. The entries are the record of attempts for any row that stays unmet.
