# Fractia conversion model
